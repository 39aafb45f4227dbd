# The committed reference result set, reference-<hash>.json, is this configuration's run.
name = "reference"
flavour = "R"
corner = "tt"
temp = 25
vdd = 0.7
include = ["$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm"]
nets = "nets.toml"
