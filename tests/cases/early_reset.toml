# The chip bench with RST_N released before the regulated rail settles, run
# by `make early-reset`. Its reset margin must come out negative.
include = "signoff/maris.toml"

[[bench]]
name = "chip_early_reset"
deck = "tests/cases/chip_early_reset.sp"
post = "env PYTHONPATH=python python3 -m maris.measure chip --settle 1.5e-6 --periods 4 --tone 2.5e6"
minutes = 110
