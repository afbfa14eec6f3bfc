test input: a bench clock
.param vdd_level = 1.2
.param cycle = 25n
