* Test harness for the model fit

.include $ROOT/tests/cases/model_fit/leaf.spice
.include $ROOT/tests/cases/model_fit/top.spice

vdd vdd 0 1.8
xtop vdd 0 top
