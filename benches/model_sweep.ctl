* Model sweep
* The model bench includes this inside .control, after the whole PA, its drive and its probes.
set num_threads=1
.include step.ctl
.include sweep_levels.ctl
