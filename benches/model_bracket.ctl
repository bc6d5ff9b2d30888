* Model bracket run
* The model bench sets level_dbm in the const plot, then includes this inside .control after the whole PA.
set num_threads=1
.include step.ctl
.include en_high.ctl
let emf = sqrt(0.4 * 10^(const.level_dbm / 10))
alter vlevel dc = $&emf
tran 2p 42n 32n $rf_max_step
write bracket.raw
