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

* Start the small-signal and mode-change runs from the en-high operating point, so the bias is
* settled at t = 0 and no start-up time is simulated. The post script checks the slide-low runs
* against op.raw and the drift of every run before its events.
setplot const
alter @ven[pulse] = [ $&core $&core 0 100p 100p 1 1 ]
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

* step the drive 10 dB up and back down with slide high, after the fixture's en step at 2 ns
alter @ven[pulse] = [ 0 $&core 2n 100p 100p 1 1 ]
alter @vslide[pulse] = [ $&core $&core 0 100p 100p 1 1 ]
alter @vlevel[pwl] = [ 0 0 60n 0 61n $&emf_lo 120n $&emf_lo 121n $&emf_hi 240n $&emf_hi 241n $&emf_lo ]
tran 2p 360n 55n $rf_max_step
write step.raw
setplot const

* toggle slide up at 62 ns and down at 122 ns at the upper drive, then drop en at 182 ns
alter @ven[pulse] = [ $&core 0 182n 100p 100p 1 1 ]
alter @vslide[pulse] = [ 0 $&core 62n 100p 100p 59.9n 1 ]
alter @vlevel[pwl] = [ 0 0 2n 0 3n $&emf_hi ]
tran 2p 242n 40n $rf_max_step
write toggle.raw
setplot const

* drop en at 62 ns at the upper drive with slide high
alter @ven[pulse] = [ $&core 0 62n 100p 100p 1 1 ]
alter @vslide[pulse] = [ $&core $&core 0 100p 100p 1 1 ]
alter @vlevel[pwl] = [ 0 0 2n 0 3n $&emf_hi ]
tran 2p 122n 40n $rf_max_step
write slide_fall.raw
.endc

.end
