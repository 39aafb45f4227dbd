* urban-pi runner case, model card
.param rload=1k
