"""immuneclock: upset-hardened SCL buffers for the IHP SG13G2 kit.

Each flow step is a module with one input and one verdict:
layout, drc, lvs, extract, simulate, views, consistency. See README.md.
"""
