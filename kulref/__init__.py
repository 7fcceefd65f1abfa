"""kulref: layout primitives for IHP SG13G2 thick-oxide devices, and the read path built from them."""

__version__ = "0.1.0"
