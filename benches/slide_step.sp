Sliding bias input steps, mode toggles and enable falls
.include pa_fixture.inc
.include rf_envelope.inc
.include probes.inc

.save v(level) v(slide_drive) v(en_drive)

.control
.include step.ctl

* keep the logic rail and the placement in the const plot, which every run can read
setplot const
let core = @vcore[dc]
let gain_ss = 0

* record the slide-low operating point
op
write op.raw

* Start every run from the en-high operating point, so the bias is settled at t = 0 and no
* start-up time is simulated. The post script checks the slide-low runs against op.raw and the
* drift of every run before its events, which come 40 ns after the drive starts.
.include en_high.ctl
alter @vslide[pulse] = [ 0 0 0 100p 100p 1 1 ]

* measure the small-signal gain at -30 dBm
let emf = sqrt(0.4 * 10^(-30 / 10))
alter @vlevel[pwl] = [ 0 0 1n 0 2n $&emf ]
tran 2p 20n 10n $rf_max_step
* Send meas's line to a file, where signoff will not read it as a figure
meas tran vrms rms v(rf_out) from=15.9016n to=20n > small.meas
let const.gain_ss = 10 * log10(vrms^2 / 50 / 1e-3) + 30
write small.raw

* Place the upper drive near the constant mode's 3 dB input. That mode compresses by 3 dB at 10.9 to
* 11.4 dBm of output at every corner, so 14.4 dBm less the small-signal gain lands close to it.
setplot const
let p_hi = 14.4 - gain_ss
let p_lo = p_hi - 10
let emf_hi = sqrt(0.4 * 10^(p_hi / 10))
let emf_lo = sqrt(0.4 * 10^(p_lo / 10))
echo "slide_step: small-signal gain $&gain_ss dB, drive $&p_lo and $&p_hi dBm"

* step the drive 10 dB up and back down with slide high, 40 ns after the lower drive starts
alter @ven[pulse] = [ $&core $&core 0 100p 100p 1 1 ]
alter @vslide[pulse] = [ $&core $&core 0 100p 100p 1 1 ]
alter @vlevel[pwl] = [ 0 0 2n 0 3n $&emf_lo 42n $&emf_lo 43n $&emf_hi 162n $&emf_hi 163n $&emf_lo ]
tran 2p 282n 0 $rf_max_step
write step.raw
setplot const

* toggle slide up at 42 ns and down at 102 ns at the upper drive, then drop en at 162 ns
alter @ven[pulse] = [ $&core 0 162n 100p 100p 1 1 ]
alter @vslide[pulse] = [ 0 $&core 42n 100p 100p 59.9n 1 ]
alter @vlevel[pwl] = [ 0 0 2n 0 3n $&emf_hi ]
tran 2p 222n 20n $rf_max_step
write toggle.raw
setplot const

* drop en at 42 ns at the upper drive with slide high
alter @ven[pulse] = [ $&core 0 42n 100p 100p 1 1 ]
alter @vslide[pulse] = [ $&core $&core 0 100p 100p 1 1 ]
alter @vlevel[pwl] = [ 0 0 2n 0 3n $&emf_hi ]
tran 2p 102n 20n $rf_max_step
write slide_fall.raw
.endc

.end
