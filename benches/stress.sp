Self-biased and conventional power stages side by side
.include ../cells/coil.spice
.include ../cells/pa_bias.spice
.include ../cells/pa_stage.spice
.include ../cells/pa_stage_conv.spice
.include ../cells/pa_outmatch.spice

.param f0=2.44e9 t_rf=2n t_ramp=1n

* supplies, enable and reference
vdd vdd 0 {vdd}
vcore vdd_core 0 {vdd_core}
* en high from t = 0: every tran starts from the en-high operating point, with the drive from 2 ns
ven en_drive 0 dc {vdd_core}
ren en_drive en 100
iref vdd iref 0.5m

* One mirror biases both stages at the full step, the step pins on en. The base slice and slices 1 and 2
* feed the self-biased stage's gate and slice 3 the conventional stage's, each through 4 kilohm, so both
* gates sit at ref_ps behind equal isolation, and the stress bench simulates one bias block, not two.
xbias iref en en en en vb g_sb g_sb g_sb g_conv vcas cas_sb low_sb ref 0 0 vdd vdd_core 0 pa_bias

* the same gate network for both: 50-ohm ramped drive through a 10 pF cmim
vlevel_sb level_sb 0 dc 0
vlevel_conv level_conv 0 dc 0
bsrc_sb src_sb 0 v = v(level_sb) * min(max((time - {t_rf}) / {t_ramp}, 0), 1) * sin({2 * 3.141592653589793 * f0} * time)
bsrc_conv src_conv 0 v = v(level_conv) * min(max((time - {t_rf}) / {t_ramp}, 0), 1) * sin({2 * 3.141592653589793 * f0} * time)
rsrc_sb src_sb in_sb 50
rsrc_conv src_conv in_conv 50
xcdc_sb in_sb g_sb cap_cmim w=81.6u l=81.6u
xcdc_conv in_conv g_conv cap_cmim w=81.6u l=81.6u

* the stages, each with its own output match and 50-ohm load
xstage_sb g_sb g_sb g_sb g_sb d_sb cas_sb low_sb d3_sb g_cas_sb 0 pa_stage
xstage_conv g_conv d_conv d3_conv vdd 0 pa_stage_conv
xmatch_sb d_sb out_sb vdd 0 pa_outmatch
xmatch_conv d_conv out_conv vdd 0 pa_outmatch
rload_sb out_sb 0 50
rload_conv out_conv 0 50

* the same estimated wire loads on both stages
xwire_g_sb g_sb 0 cparasitic c=20f
xwire_d3_sb d3_sb 0 cparasitic c=20f
xwire_d_sb d_sb 0 cparasitic c=20f
xwire_g_conv g_conv 0 cparasitic c=20f
xwire_d3_conv d3_conv 0 cparasitic c=20f
xwire_d_conv d_conv 0 cparasitic c=20f

.save v(src_sb) v(in_sb) v(out_sb) v(g_sb) v(d_sb) v(d3_sb) v(g_cas_sb)
.save v(src_conv) v(in_conv) v(out_conv) v(g_conv) v(d_conv) v(d3_conv) v(vdd)

.control
.include step.ctl

* small-signal level first, the same levels for both stages
setplot const
let pin_dbm = vector(9) * 0 - 30
let pout_sb = pin_dbm * 0
let pout_conv = pin_dbm * 0
let gain_sb = pin_dbm * 0
let gain_conv = pin_dbm * 0
let index = 0

* Place the levels from the self-biased stage's curve, 1.5 dB apart from 2.5 dB below its 3 dB point. The
* conventional stage's 3 dB input and the input where it gives the self-biased stage's 3 dB output lie in
* that span, because the conventional stage compresses first.
compose place_points values 3
let place_lead = 2.5
let place_from = 3
let place_fine = 1.5
let place_coarse = 4.5
let place_beyond = 0.5
set appendwrite
while const.index < length(const.pin_dbm)
  if const.index gt 0
    setplot const
    let gain = gain_sb
    .include place_levels.ctl
  end
  let emf = sqrt(0.4 * 10^(const.pin_dbm[const.index] / 10))
  alter vlevel_sb dc = $&emf
  alter vlevel_conv dc = $&emf
  tran 2p 42n 32n $rf_max_step
  meas tran vrms_sb rms v(out_sb) from=37.9016n to=42n
  meas tran vrms_conv rms v(out_conv) from=37.9016n to=42n
  let const.pout_sb[const.index] = 10 * log10(vrms_sb^2 / 50 / 1e-3)
  let const.pout_conv[const.index] = 10 * log10(vrms_conv^2 / 50 / 1e-3)
  let const.gain_sb[const.index] = const.pout_sb[const.index] - const.pin_dbm[const.index]
  let const.gain_conv[const.index] = const.pout_conv[const.index] - const.pin_dbm[const.index]
  write levels.raw
  let const.index = const.index + 1
end
unset appendwrite
setplot const
print pin_dbm gain_sb gain_conv

* each stage's own 3 dB input
let curve = gain_sb
let target = gain_sb[0] - 3
let other = pout_sb
.include level_at.ctl
let found_sb = found
let pin_sb = cross_pin
let pout3_sb = cross_other
let curve = gain_conv
let target = gain_conv[0] - 3
let other = pout_conv
.include level_at.ctl
let found_conv = found
let pin_conv = cross_pin

* the conventional stage's input for the self-biased stage's 3 dB output power
let curve = -pout_conv
let target = -pout3_sb
.include level_at.ctl
let found_same = found
let pin_same = cross_pin

* each at its own 3 dB input, then the conventional stage at the same output power
if found_sb and found_conv and found_same
  let emf = sqrt(0.4 * 10^(const.pin_sb / 10))
  alter vlevel_sb dc = $&emf
  let emf = sqrt(0.4 * 10^(const.pin_conv / 10))
  alter vlevel_conv dc = $&emf
  tran 2p 42n 32n $rf_max_step
  write own.raw
  let emf = sqrt(0.4 * 10^(const.pin_same / 10))
  alter vlevel_conv dc = $&emf
  tran 2p 42n 32n $rf_max_step
  write same.raw
else
  echo "stress: the levels do not bracket both 3 dB points and the equal-output input"
end
.endc

.end
