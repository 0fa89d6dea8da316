* header for the model bench's supply step
.option seed=1
.temp -40
.param vdd=1.4
