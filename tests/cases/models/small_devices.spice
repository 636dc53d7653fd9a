* Devices of the small library
.subckt dev_a d g s b
.param vt = {p_a}
Mdev_a d g s b model_a l=0.15 w=1
.model model_a nmos level=1 vto={vt}
.ends dev_a
.subckt dev_b d g s b
Mdev_b d g s b model_b l=0.15 w=1
.model model_b pmos level=1 vto={-p_b}
.ends dev_b
