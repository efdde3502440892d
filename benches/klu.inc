* KLU solver for the transient decks, about a fifth off each step
* ngspice's .noise can't run with KLU, so the noise decks leave this file out.
.options klu
