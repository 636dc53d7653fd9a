* A small model library written for the model include tests: its tt section includes a file that is not there
.lib tt
.include "not_there.spice"
.endl tt
