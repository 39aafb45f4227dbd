def name(cell, letter):
    return f"{cell}/{letter}"


def is_input(cell, pin_name):
    from .cell import pin_names

    return pin_name in pin_names(cell)
