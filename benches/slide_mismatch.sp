Sliding bias PAE at 5 dBm output and drain-gate at the own 1 dB input, one mismatch sample
.include pa_fixture.inc
.include rf_envelope.inc
.include probes.inc

.control
.include step.ctl

* keep the logic rail and the gain in the const plot, where every run can read them
setplot const
let core = @vcore[dc]
let gain_slide = 0
let bracket_dbm = vector(3) * 0
let bracket_out = vector(3) * 0
let runs = 2
let index = 0

* raise slide and record the floor
alterparam slide_on = 1
reset
op
write op_high.raw

* Start every run from the en-high operating point with the drive from 2 ns
.include en_high.ctl

* measure the small-signal gain at -30 dBm
let emf = sqrt(0.4 * 10^(-30 / 10))
alter @vlevel[pwl] = [ 0 0 2n 0 3n $&emf ]
tran 2p 42n 32n $rf_max_step
meas tran vrms rms v(rf_out) from=37.9016n to=42n > mismatch.meas
let const.gain_slide = 10 * log10(vrms^2 / 50 / 1e-3) + 30
write small.raw

* Place two runs 0.3 dB either side of 5 dBm out at the small-signal gain. When both land on one side,
* a third run 0.6 dB further out is added, and the post script takes the pair that brackets 5 dBm.
setplot const
let bracket_dbm[0] = 4.7 - gain_slide
let bracket_dbm[1] = 5.3 - gain_slide
set appendwrite
while const.index < const.runs
  let emf = sqrt(0.4 * 10^(const.bracket_dbm[const.index] / 10))
  alter @vlevel[pwl] = [ 0 0 2n 0 3n $&emf ]
  tran 2p 42n 32n $rf_max_step
  meas tran vrms rms v(rf_out) from=37.9016n to=42n > mismatch.meas
  let const.bracket_out[const.index] = 10 * log10(vrms^2 / 50 / 1e-3)
  write bracket.raw
  setplot const
  if index eq 1
    if bracket_out[0] gt 5
      let bracket_dbm[2] = bracket_dbm[0] - 0.6
      let runs = 3
      echo "slide_mismatch: both runs above 5 dBm out, one more run 0.6 dB lower"
    end
    if bracket_out[1] lt 5
      let bracket_dbm[2] = bracket_dbm[1] + 0.6
      let runs = 3
      echo "slide_mismatch: both runs below 5 dBm out, one more run 0.6 dB higher"
    end
  end
  let const.index = const.index + 1
end
unset appendwrite
setplot const
echo "slide_mismatch: small-signal gain $&gain_slide dB, $&runs driven runs"

* Drive at the corner's nominal own 1 dB input, for the drain-gate peak over mismatch. The run ends at 35 ns,
* not 42 ns: g_cas is still settling from the drive, and at ff_hot the peak lies 0.6 mV under a 42 ns run's
* there, against 5 mV at 22 ns, where the drift check alone would let the run end.
.include slide_p1db.ctl
if p1db_found
  let emf = sqrt(0.4 * 10^(p1db_dbm / 10))
  alter @vlevel[pwl] = [ 0 0 2n 0 3n $&emf ]
  tran 2p 35n 25n $rf_max_step
  write p1db.raw
  setplot const
  echo "slide_mismatch: ran at the nominal own 1 dB input, $&p1db_dbm dBm"
else
  echo "slide_mismatch: no nominal own 1 dB input for this corner"
end
.endc

.end
