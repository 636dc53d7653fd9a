* A small model library written for the model include tests: its tt section holds an analysis card
.lib tt
.param p_base = 1
.tran 1p 1n
.endl tt
