Whole PA from a -10 dBm drive after the enable step
.include pa_fixture.inc
.include rf_envelope.inc
.include probes.inc

.control
.include step.ctl

* record the en-high levels
op
write op.raw

* drive -10 dBm available (0.2 V peak EMF behind 50 ohm) from 60 ns, after the enable step at 2 ns and the
* bias's start-up at every corner
alter @vlevel[pwl] = [ 0 0 60n 0 61n 0.2 ]
tran 2p 100n 90n $rf_max_step
write function.raw
.endc

.end
