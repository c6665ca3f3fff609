# sizes.toml  comparator sizes beside its predictions, for the column tests
# Copied from build/comparator/sizes.toml of kakapo-sizer comparator.

clock_n  = { w = 1, l = 0.15, fingers = 1 }
clock_p  = { w = 1, l = 0.15, fingers = 1 }
cross    = { w = 1, l = 0.25, fingers = 2 }
input    = { w = 1, l = 1, fingers = 18 }
latch    = { w = 1, l = 0.25, fingers = 1 }
nor_n    = { w = 1, l = 0.15, fingers = 1 }
nor_p    = { w = 1, l = 0.15, fingers = 1 }
reset    = { w = 1, l = 0.15, fingers = 1 }
tail     = { w = 1, l = 0.25, fingers = 1 }
