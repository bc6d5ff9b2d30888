* Lumped coil
.subckt coil a b l=1n q=10 f0=2.44e9 rdc_per_nh=0.2

* DC resistance of TopMetal2 turns, 0.2 ohm per nH
.param rdc={rdc_per_nh*l/1n}
.param xl={6.283185307*f0*l}
* Parallel loss sized so that, with rdc, the coil's Q at 2.44 GHz is 10
.param rpar={xl/(1/q - rdc/xl)}

Lcoil a mid {l}
Rdc mid b {rdc}
Rpar a b {rpar}
.ends coil
