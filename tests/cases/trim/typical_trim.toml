# The trim group that the lane bench fitted at typical (signoff sim of the lane bench on 64fdaa9, schematic).
[typical.trim]
run = "model/trim.py: DC runs of rx_preamp and of one copy a transistor shifted by 3 mV, calibration thresholds at every code with a servo on cal_out, trip points at every code and hysteresis code with a servo on a - b, midpoints of 28 of 86 transistors walked at hysteresis codes 0 and 3 and taken on the line between them at the others, typical, 2026-12-21, schematic"
trim_devices = [[7.0, 51.0, 52.0], [9.0, 53.0, 54.0], [11.0, 55.0, 56.0], [13.0, 57.0, 58.0], [15.0, 59.0, 60.0]]
trim_weight_mv = [4.7151, 9.4313, 18.8702, 37.8018, 75.5996]
trim_weight_sensitivity = [[-0.0, -0.00017, -0.00017], [-0.0, -0.00034, -0.00035], [0.0, -0.00068, -0.00071], [-0.0, -0.00137, -0.00147], [-0.0, -0.00297, -0.00297]]
cal_sensitivity = [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, -0.0, -0.0, -0.0, 0.0, 0.0, -0.0, 0.0, -0.0, 0.0, -0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, -0.0, -1.00888, 0.99112, -0.2186, 0.22432, 0.26671, -0.26241, 0.26708, -0.26205, 0.0, 0.0, -0.0, -0.0, -0.0, -0.0, -0.0, -0.0, -0.0, -0.0, -0.0, -0.0, -1e-05, -0.0, -0.0, -0.0, 0.0, -0.0, 3e-05, -0.00019, 5e-05, -0.00039, 0.0001, -0.00077, 0.0002, -0.00154, 0.00314, -0.00039, -2e-05, -0.17882, 0.13329, 0.20447, -0.15172, 4e-05, 0.17975, -0.1346, -0.20819, 0.15262, -4e-05, 0.0, -0.0, -0.0, 0.0, -0.02277, 0.02276, 0.018, -0.01963, 0.00013, 1e-05, -0.00096, 0.00083, 6e-05, -5e-05]
mid_sensitivity = [[0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, -0.0, -0.0, -0.0, 0.0, 0.0, -0.0, 0.0, -0.0, 0.0, -0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, -0.0, -1.00408, 0.99594, -0.22225, 0.22555, 0.26574, -0.26365, 0.26641, -0.26429, 9e-05, -0.00061, -0.0, -0.0, -0.0, -0.0, -0.0001, 0.00062, -0.0, -0.0, -0.0, -0.0, -1e-05, -0.0, -0.0, -0.0, 0.0, -0.0, 3e-05, -0.00019, 5e-05, -0.00039, 0.0001, -0.00077, 0.0002, -0.00154, 0.00314, -0.00039, -2e-05, -0.17301, 0.12657, 0.21985, -0.14728, 4e-05, 0.17339, -0.1267, -0.21996, 0.14757, -4e-05, 0.01892, -0.00919, -0.01897, 0.00923, 0.0, -0.0, -0.0, 0.00052, 0.00013, 1e-05, -0.00096, 0.00083, 6e-05, -5e-05], [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, -0.0, -0.0, -0.0, 0.0, 0.0, -0.0, 0.0, -0.0, 0.0, -0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, -0.0, -1.00401, 0.99603, -0.22537, 0.22876, 0.26579, -0.26375, 0.26658, -0.26452, 0.00024, -0.00159, -0.0, -0.0, -0.0, -0.0, -0.00026, 0.00155, -0.0, -0.0, -0.0, -0.0, -1e-05, -0.0, -0.0, -0.0, 0.0, -0.0, 3e-05, -0.00019, 5e-05, -0.00039, 0.0001, -0.00077, 0.0002, -0.00154, 0.00314, -0.00039, -2e-05, -0.16934, 0.12368, 0.21763, -0.14415, 4e-05, 0.16968, -0.12383, -0.21771, 0.14438, -4e-05, 0.0204, -0.01023, -0.02048, 0.01024, 0.0, -2e-05, 0.0, 0.00035, 0.00013, 1e-05, -0.00096, 0.00083, 6e-05, -5e-05], [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, -0.0, -0.0, -0.0, 0.0, 0.0, -0.0, 0.0, -0.0, 0.0, -0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, -0.0, -1.00393, 0.99613, -0.22848, 0.23197, 0.26585, -0.26386, 0.26675, -0.26476, 0.00038, -0.00257, -0.0, -0.0, -0.0, -0.0, -0.00042, 0.00249, -0.0, -0.0, -0.0, -0.0, -1e-05, -0.0, -0.0, -0.0, 0.0, -0.0, 3e-05, -0.00019, 5e-05, -0.00039, 0.0001, -0.00077, 0.0002, -0.00154, 0.00314, -0.00039, -2e-05, -0.16567, 0.12078, 0.2154, -0.14102, 4e-05, 0.16597, -0.12097, -0.21546, 0.14119, -4e-05, 0.02188, -0.01127, -0.02199, 0.01125, 1e-05, -4e-05, 1e-05, 0.00018, 0.00013, 1e-05, -0.00096, 0.00083, 6e-05, -5e-05], [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, -0.0, -0.0, -0.0, 0.0, 0.0, -0.0, 0.0, -0.0, 0.0, -0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, -0.0, -1.00386, 0.99622, -0.23159, 0.23519, 0.2659, -0.26396, 0.26692, -0.26499, 0.00052, -0.00354, -0.0, -0.0, -0.0, -0.0, -0.00059, 0.00343, -0.0, -0.0, -0.0, -0.0, -1e-05, -0.0, -0.0, -0.0, 0.0, -0.0, 3e-05, -0.00019, 5e-05, -0.00039, 0.0001, -0.00077, 0.0002, -0.00154, 0.00314, -0.00039, -2e-05, -0.162, 0.11789, 0.21318, -0.13789, 4e-05, 0.16226, -0.1181, -0.21321, 0.138, -4e-05, 0.02336, -0.01231, -0.0235, 0.01227, 1e-05, -6e-05, 1e-05, 1e-05, 0.00013, 1e-05, -0.00096, 0.00083, 6e-05, -5e-05]]
cal_code0_mv = 71.0101
mid_minus_cal_mv = [[2.3874, 2.3745, 2.362, 2.3499, 2.3382, 2.3269, 2.316, 2.3055, 2.2954, 2.2857, 2.2764, 2.2675, 2.259, 2.2509, 2.2431, 2.2358, 2.2289, 2.2224, 2.2162, 2.2105, 2.2052, 2.2002, 2.1957, 2.1916, 2.1878, 2.1845, 2.1815, 2.179, 2.1768, 2.1751, 2.1737, 2.1728], [2.4269, 2.4117, 2.3969, 2.3824, 2.3683, 2.3546, 2.3413, 2.3283, 2.3157, 2.3035, 2.2916, 2.2802, 2.2691, 2.2583, 2.248, 2.238, 2.2284, 2.2192, 2.2103, 2.2019, 2.1938, 2.186, 2.1787, 2.1717, 2.1651, 2.1589, 2.153, 2.1475, 2.1424, 2.1377, 2.1333, 2.1294], [2.5509, 2.5278, 2.5051, 2.4827, 2.4607, 2.4391, 2.4178, 2.3968, 2.3763, 2.3561, 2.3362, 2.3167, 2.2976, 2.2788, 2.2604, 2.2423, 2.2246, 2.2073, 2.1903, 2.1737, 2.1574, 2.1415, 2.126, 2.1108, 2.096, 2.0815, 2.0674, 2.0537, 2.0403, 2.0273, 2.0146, 2.0023], [2.8171, 2.7772, 2.7375, 2.6983, 2.6593, 2.6206, 2.5823, 2.5443, 2.5066, 2.4692, 2.4321, 2.3954, 2.3589, 2.3228, 2.287, 2.2516, 2.2164, 2.1816, 2.147, 2.1128, 2.0789, 2.0454, 2.0121, 1.9792, 1.9466, 1.9143, 1.8823, 1.8506, 1.8193, 1.7882, 1.7575, 1.7271]]
