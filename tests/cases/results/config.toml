include = "tests/cases/results/limits.toml"

[[spec]]
name = "psrr"
figure = "psrr.psrr_e_per_mv"
max = 400
unit = "e/mV"
about = "Supply rejection"
stretch = true
