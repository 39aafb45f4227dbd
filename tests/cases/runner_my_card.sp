* urban-pi runner case, card that includes the model card
.include runner_card.pm
