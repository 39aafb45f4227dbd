* urban-pi runner case, model card cut short in the middle of its model
.model dclamp d is=1e-14
+ n=
