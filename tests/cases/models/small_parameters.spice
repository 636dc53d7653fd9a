* Parameters of the small library: p_a is used by dev_a through p_base, p_b by dev_b alone
.option scale=1.0u
.param p_base = {0.1*corner_factor}
.param
+ p_a = {p_base+0.01}
+ p_unused = 3
.param p_b = 0.2
