* Largest time step and integration method of the RF transients
* Every RF bench includes this inside .control and passes $rf_max_step as the largest step of each tran.
* Trapezoidal integration at 4 ps keeps every printed figure of compress, slide and slide_step at tt within
* 0.01 dB, 0.01 mA and 1 mV of Gear runs at 2 ps; Gear at 4 ps and trapezoidal at 5 ps do not (design notes,
* "Largest step of the RF transients"). The configuration's Gear stays for the start-up and AC benches.
set rf_max_step = 4p
option method=trap
