# The chip bench with the counter started 1 us after RST_N, run by
# `make count-release`: the shortest run that reaches the counter's start
# from the ring, for trying simulator settings (design notes, "Whole-circuit
# run still twice its aim").
include = "signoff/maris.toml"

[[bench]]
name = "chip_count_release"
deck = "tests/cases/chip_count_release.sp"
minutes = 30
