* Lumped coil with series loss only
.subckt coil a b l=1n q=10 f0=2.44e9 rdc_per_nh=0.2

* One series resistor sets the same Q at f0 as the parallel-loss coil. Its Q rises with frequency
* instead of falling, so it takes away the damping that the parallel resistor adds above f0.
* rdc_per_nh is kept so that every instance line reads as before, and is not used.
.param xl={6.283185307*f0*l}
.param rser={xl/q}

Lcoil a mid {l}
Rser mid b {rser}
.ends coil
