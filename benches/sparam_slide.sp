Whole PA S-parameters, en and slide high
.include pa_fixture.inc

* 50-ohm ports at rf_in and rf_out
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

.control
* raise slide, so the bias sits at its floor
alterparam slide_on = 1
reset

* sweep 0.1 to 10 GHz in 2 MHz steps, so 2.402, 2.44 and 2.48 GHz are grid points
sp lin 4951 0.1e9 10e9
write sparam.raw s_1_1 s_2_1 s_1_2 s_2_2
.endc

.end
