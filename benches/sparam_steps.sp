Whole PA S-parameters at each power step, en high
.include pa_fixture.inc

* 50-ohm ports at rf_in and rf_out
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

.control
* step pins high for each step, the full step first
compose pins1 values 1 1 1 0
compose pins2 values 1 1 0 0
compose pins3 values 1 0 0 0
let index = 0
set appendwrite
while index < 4
  let on1 = pins1[index]
  let on2 = pins2[index]
  let on3 = pins3[index]
  alterparam step1_on = $&on1
  alterparam step2_on = $&on2
  alterparam step3_on = $&on3
  reset

  * sweep 0.1 to 10 GHz in 2 MHz steps, so 2.402, 2.44 and 2.48 GHz are grid points
  sp lin 4951 0.1e9 10e9
  write sparam_steps.raw s_1_1 s_2_1 s_1_2 s_2_2
  setplot const
  let index = index + 1
end
unset appendwrite
.endc

.end
