* A card that ngspice can't read (a test input): the model line names no model type, and the
* subcircuit's device names an undefined model.
.model broken_cv_model level=1 cje=
.subckt sky130_fd_pr__pnp_05v5_W0p68L0p68_sgp c b e mult=1
q1 c b e c no_such_model
.ends sky130_fd_pr__pnp_05v5_W0p68L0p68_sgp
