from simbiasarray.sizing.command import load_corners, size_reference, tables_grid
from simbiasarray.sizing.devices import SizingError
from simbiasarray.sizing.square import segment_length, size_square, square_law
