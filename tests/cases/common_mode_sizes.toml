# common_mode_sizes.toml  sizes of the common-mode comparator, for its tests
# Copied from build/comparator_cm/sizes.toml of kakapo-sizer comparator --name comparator_cm.

clock_n  = { w = 1, l = 0.15, fingers = 1 }
clock_p  = { w = 1, l = 0.15, fingers = 1 }
cross    = { w = 1, l = 0.25, fingers = 1 }
input    = { w = 1, l = 1, fingers = 4 }
latch    = { w = 1, l = 0.25, fingers = 1 }
nor_n    = { w = 1, l = 0.15, fingers = 1 }
nor_p    = { w = 1, l = 0.15, fingers = 1 }
reset    = { w = 1, l = 0.15, fingers = 1 }
tail     = { w = 1, l = 1, fingers = 1 }
