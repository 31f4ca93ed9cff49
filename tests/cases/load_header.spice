* load_header: the parameters of a corner, without models
.param vdd=1.8
.param cload=2e-14
