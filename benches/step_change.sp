Power step changes while driven
.include pa_fixture.inc
.include rf_drive.inc
.include probes.inc

.save v(level) v(step1_drive) v(step2_drive) v(step3_drive) i(l.xdut.xoutmatch.xlfeed.lcoil)

.control
.include step.ctl

* record the full step's en-high operating point
op
write op.raw
.include en_high.ctl

* drive at P_drive from 2 ns
setplot const
let p_drive = -7
let emf = sqrt(0.4 * 10^(p_drive / 10))
alter vlevel dc = $&emf

* Change the step every 105 ns, from 42 ns down to step 0 and back up to the full step. Each interval
* holds the 100 ns settling window and the 10 cycles that set the gates' final levels, and no more,
* because the run is long.
alter @vstep3[pulse] = [ $&core 0 42n 100p 100p 524.9n 1 ]
alter @vstep2[pulse] = [ $&core 0 147n 100p 100p 314.9n 1 ]
alter @vstep1[pulse] = [ $&core 0 252n 100p 100p 104.9n 1 ]
echo "step_change: P_drive $&p_drive dBm, changes from 42 ns every 105 ns"
tran 2p 672n 30n $rf_max_step
write change.raw
.endc

.end
