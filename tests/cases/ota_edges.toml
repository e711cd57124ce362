# Sizes at the edges of the range that the OTA's optimiser explores, for the layout tests.
# Not the product's sizes, which are in veelay/ota_sizes.toml.

[smallest]
ibias_ua = 2.0
bias = { width = 2.0, length = 1.0, fingers = { IBIAS = 2, tail = 4, OUT = 8 } }
pair = { width = 4.0, length = 0.5, fingers = 8 }
load = { width = 2.0, length = 0.5, fingers = 2 }
second = { width = 2.0, length = 0.35, fingers = 8 }
rz = { length = 1.0 }
cc = { side = 8.0 }

[largest]
ibias_ua = 2.0
bias = { width = 6.0, length = 3.0, fingers = { IBIAS = 2, tail = 16, OUT = 48 } }
pair = { width = 20.0, length = 2.0, fingers = 16 }
load = { width = 10.0, length = 3.0, fingers = 8 }
second = { width = 8.0, length = 1.0, fingers = 32 }
rz = { length = 8.0 }
cc = { side = 24.0 }

# large pair, small second stage, large Cc
[wide_pair]
ibias_ua = 2.0
bias = { width = 2.0, length = 1.0, fingers = { IBIAS = 2, tail = 16, OUT = 8 } }
pair = { width = 20.0, length = 2.0, fingers = 16 }
load = { width = 2.0, length = 0.5, fingers = 2 }
second = { width = 2.0, length = 0.35, fingers = 8 }
rz = { length = 1.0 }
cc = { side = 24.0 }

# small pair, large second stage, long Rz, small Cc
[wide_second]
ibias_ua = 2.0
bias = { width = 6.0, length = 3.0, fingers = { IBIAS = 2, tail = 4, OUT = 48 } }
pair = { width = 4.0, length = 0.5, fingers = 8 }
load = { width = 10.0, length = 3.0, fingers = 8 }
second = { width = 8.0, length = 1.0, fingers = 32 }
rz = { length = 8.0 }
cc = { side = 8.0 }

# odd multiples of 0.05 um and 12 fingers a side in the pair
[odd_grid]
ibias_ua = 2.0
bias = { width = 2.85, length = 1.35, fingers = { IBIAS = 2, tail = 6, OUT = 26 } }
pair = { width = 7.35, length = 0.55, fingers = 12 }
load = { width = 3.15, length = 1.45, fingers = 6 }
second = { width = 5.55, length = 0.65, fingers = 18 }
rz = { length = 3.35 }
cc = { side = 11.05 }

# smallest rows with the longest Rz and the largest Cc
[small_rows]
ibias_ua = 2.0
bias = { width = 2.0, length = 1.0, fingers = { IBIAS = 2, tail = 4, OUT = 8 } }
pair = { width = 4.0, length = 0.5, fingers = 8 }
load = { width = 2.0, length = 0.5, fingers = 2 }
second = { width = 2.0, length = 0.35, fingers = 8 }
rz = { length = 8.0 }
cc = { side = 24.0 }

# largest rows with the shortest Rz and the smallest Cc
[large_rows]
ibias_ua = 2.0
bias = { width = 6.0, length = 3.0, fingers = { IBIAS = 2, tail = 16, OUT = 48 } }
pair = { width = 20.0, length = 2.0, fingers = 16 }
load = { width = 10.0, length = 3.0, fingers = 8 }
second = { width = 8.0, length = 1.0, fingers = 32 }
rz = { length = 1.0 }
cc = { side = 8.0 }
