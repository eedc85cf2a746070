* header for the fixture tests, no PDK models
.option seed=1
.temp 40
.param vdd=1.62
