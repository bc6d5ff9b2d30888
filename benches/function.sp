Whole PA from a -10 dBm drive after the enable step
.include pa_fixture.inc
.include rf_drive.inc
.include probes.inc

.control
.include step.ctl

* record the en-high levels
op
write op.raw

* drive -10 dBm available: 0.2 V peak EMF behind 50 ohm
alter vlevel dc = 0.2
tran 2p 100n 90n $rf_max_step
write function.raw
.endc

.end
