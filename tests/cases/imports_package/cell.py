from . import pin


def pin_names(cell):
    return [pin.name(cell, letter) for letter in "AB"]
