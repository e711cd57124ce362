# The first sizing of the OTA, before the search: the base of the garbled-file tests.
# Widths and lengths are in um and per finger; fingers are counted per device.

[ota]
ibias_ua = 2.0
bias = { width = 4.0, length = 2.0, fingers = { IBIAS = 2, tail = 8, OUT = 20 } }
pair = { width = 12.5, length = 2.0, fingers = 8 }
load = { width = 5.0, length = 2.0, fingers = 4 }
second = { width = 4.0, length = 0.35, fingers = 12 }
rz = { length = 2.1 }
cc = { side = 15.0 }
