* urban-pi runner case, model card whose diode names a model type ngspice does not know
.model dclamp nokit is=1e-14 n=1.05
