# =============================================================================
# comparator_small.toml  sizes of the order the sizer gives
# =============================================================================

# w of one finger and l in um
clock_p = { w = 1.0,  l = 0.15, fingers = 1 }
clock_n = { w = 0.42, l = 0.15, fingers = 1 }
tail    = { w = 1.0,  l = 0.5,  fingers = 2 }
input   = { w = 1.0,  l = 2.0,  fingers = 6 }
cross   = { w = 0.84, l = 0.15, fingers = 1 }
latch   = { w = 0.42, l = 0.15, fingers = 1 }
reset   = { w = 0.42, l = 0.15, fingers = 1 }
nor_p   = { w = 0.84, l = 0.15, fingers = 1 }
nor_n   = { w = 0.42, l = 0.15, fingers = 1 }
