# Project rows of the test case
include = "tests/cases/crossings/optrx.limits.toml"

[[spec]]
name = "peak_project"
figure = "stab.peak_db"
max = 3
unit = "dB"
