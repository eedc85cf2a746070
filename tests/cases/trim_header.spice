* header for the fixture tests, no PDK models
.option seed=1 reltol=1e-4
.temp 40
.param vdd=1.62
