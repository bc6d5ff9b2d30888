Sliding bias function: the bias rises with the drive
.include pa_fixture.inc
.include rf_envelope.inc
.include probes.inc

.control
.include step.ctl

* keep the logic rail and the gain in the const plot, where every run can read them
setplot const
let core = @vcore[dc]
let gain_slide = 0

* raise slide and record the floor
alterparam slide_on = 1
reset
op
write op_high.raw

* Start both runs from the en-high operating point with the drive from 2 ns
.include en_high.ctl

* measure the small-signal gain at -30 dBm
let emf = sqrt(0.4 * 10^(-30 / 10))
alter @vlevel[pwl] = [ 0 0 2n 0 3n $&emf ]
tran 2p 42n 32n $rf_max_step
meas tran vrms rms v(rf_out) from=37.9016n to=42n > function.meas
let const.gain_slide = 10 * log10(vrms^2 / 50 / 1e-3) + 30
set appendwrite
write function.raw

* drive it where its small-signal gain would give 10 dBm, near its own 1 dB point
setplot const
let level_dbm = 10 - gain_slide
let emf = sqrt(0.4 * 10^(level_dbm / 10))
alter @vlevel[pwl] = [ 0 0 2n 0 3n $&emf ]
tran 2p 42n 32n $rf_max_step
write function.raw
unset appendwrite
.endc

.end
