* Test harness with a file of two cells

.include $ROOT/tests/cases/model_fit/mixed.spice
