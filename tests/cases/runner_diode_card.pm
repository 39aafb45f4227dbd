* urban-pi runner case, model card of a clamping diode
.model dclamp d is=1e-14 n=1.05
