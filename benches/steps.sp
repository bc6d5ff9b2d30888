Whole PA at each power step, from one drive
.include pa_fixture.inc
.include rf_drive.inc
.include probes.inc

.save i(l.xdut.xlload.lcoil) i(l.xdut.xoutmatch.xlfeed.lcoil)

.control
.include step.ctl

* One available input for every step, P_drive, near the full step's 3 dB input at tt
setplot const
let p_drive = -7

* step pins high for each step, the full step first
compose pins1 values 1 1 1 0
compose pins2 values 1 1 0 0
compose pins3 values 1 0 0 0
let index = 0
set appendwrite
while const.index < 4
  * set the step pins and record the step's own en-high operating point, with no drive
  setplot const
  let on1 = pins1[index]
  let on2 = pins2[index]
  let on3 = pins3[index]
  alterparam step1_on = $&on1
  alterparam step2_on = $&on2
  alterparam step3_on = $&on3
  reset
  op
  write ops.raw
  .include en_high.ctl

  * drive the step at P_drive from its operating point
  let emf = sqrt(0.4 * 10^(p_drive / 10))
  echo "steps: step pins $&on1 $&on2 $&on3"
  alter vlevel dc = $&emf
  tran 2p 42n 32n $rf_max_step
  write runs.raw
  setplot const
  let index = index + 1
end
unset appendwrite
.endc

.end
