* Largest time step of the RF transients
* Every RF bench includes this inside .control and passes $rf_max_step as the largest step of each tran.
set rf_max_step = 4p
