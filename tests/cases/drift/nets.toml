# The nets of the committed reference result set, a few of the CI sample's.
# Net names are DRIVER.INPUT.OUTPUT.STATE.EDGE.WIRE.LENGTH, with the input edge and the length in um.
receiver = "INVx2"
receiver_load_ff = 1
input_slew_ps = 20
other_output = "copy"

nets = [
    "NAND2xp33.A.Y.B=1.rise.thin.100",
    "NAND2xp33.A.Y.B=1.fall.thin.100",
    "XOR2xp5.A.Y.B=1.fall.thin.100",
    "BUFx4.A.Y.none.rise.thin.1000",
]

sample = [
    "NAND2xp33.A.Y.B=1.rise.thin.100",
    "NAND2xp33.A.Y.B=1.fall.thin.100",
    "XOR2xp5.A.Y.B=1.fall.thin.100",
    "BUFx4.A.Y.none.rise.thin.1000",
]
