# Planted case for the import test.
__version__ = "0.1"
