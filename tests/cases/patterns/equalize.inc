* engine data for equalize, written by scripts/patterns.py; do not edit
vdata0 d0 0 pwl(0 0 8.800n 0 9.300n {vdd} 442.133n {vdd} 442.633n 0 508.800n 0 509.300n {vdd} 542.133n {vdd} 542.633n 0 575.467n 0 575.967n {vdd} 675.467n {vdd} 675.967n 0 808.800n 0 809.300n {vdd} 908.800n {vdd} 909.300n 0 942.133n 0 942.633n {vdd} 975.467n {vdd} 975.967n 0 1142.133n 0 1142.633n {vdd} 1175.467n {vdd} 1175.967n 0 1208.800n 0 1209.300n {vdd} 1242.133n {vdd} 1242.633n 0 1275.467n 0 1275.967n {vdd} 1308.800n {vdd} 1309.300n 0 1342.133n 0 1342.633n {vdd} 1408.800n {vdd} 1409.300n 0 1475.467n 0 1475.967n {vdd} 1508.800n {vdd} 1509.300n 0 1542.133n 0 1542.633n {vdd} 1642.133n {vdd} 1642.633n 0 1708.800n 0 1709.300n {vdd} 1742.133n {vdd} 1742.633n 0 1875.467n 0 1875.967n {vdd} 1942.133n {vdd} 1942.633n 0 2008.800n 0 2009.300n {vdd} 2075.467n {vdd} 2075.967n 0 2275.467n 0 2275.967n {vdd} 2342.133n {vdd} 2342.633n 0 2375.467n 0 2375.967n {vdd} 2408.800n {vdd} 2409.300n 0 2442.133n 0 2442.633n {vdd} 2508.800n {vdd} 2509.300n 0 2542.133n 0 2542.633n {vdd} 2575.467n {vdd} 2575.967n 0 2642.133n 0 2642.633n {vdd} 2675.467n {vdd} 2675.967n 0 2708.800n 0 2709.300n {vdd} 2908.800n {vdd} 2909.300n 0 2975.467n 0 2975.967n {vdd} 3008.800n {vdd} 3009.300n 0 3175.467n 0 3175.967n {vdd} 3242.133n {vdd} 3242.633n 0 3408.800n 0 3409.300n {vdd} 3442.133n {vdd} 3442.633n 0 3542.133n 0 3542.633n {vdd} 3642.133n {vdd} 3642.633n 0 3675.467n 0 3675.967n {vdd} 3742.133n {vdd} 3742.633n 0 3808.800n 0 3809.300n {vdd} 3975.467n {vdd} 3975.967n 0)
vdata1 d1 0 pwl(0 0 442.133n 0 442.633n {vdd} 508.800n {vdd} 509.300n 0 542.133n 0 542.633n {vdd} 575.467n {vdd} 575.967n 0 608.800n 0 609.300n {vdd} 675.467n {vdd} 675.967n 0 708.800n 0 709.300n {vdd} 742.133n {vdd} 742.633n 0 808.800n 0 809.300n {vdd} 908.800n {vdd} 909.300n 0 975.467n 0 975.967n {vdd} 1008.800n {vdd} 1009.300n 0 1042.133n 0 1042.633n {vdd} 1075.467n {vdd} 1075.967n 0 1108.800n 0 1109.300n {vdd} 1142.133n {vdd} 1142.633n 0 1175.467n 0 1175.967n {vdd} 1208.800n {vdd} 1209.300n 0 1342.133n 0 1342.633n {vdd} 1375.467n {vdd} 1375.967n 0 1408.800n 0 1409.300n {vdd} 1442.133n {vdd} 1442.633n 0 1475.467n 0 1475.967n {vdd} 1542.133n {vdd} 1542.633n 0 1575.467n 0 1575.967n {vdd} 1608.800n {vdd} 1609.300n 0 1708.800n 0 1709.300n {vdd} 1742.133n {vdd} 1742.633n 0 1775.467n 0 1775.967n {vdd} 1808.800n {vdd} 1809.300n 0 1842.133n 0 1842.633n {vdd} 1908.800n {vdd} 1909.300n 0 1975.467n 0 1975.967n {vdd} 2075.467n {vdd} 2075.967n 0 2142.133n 0 2142.633n {vdd} 2175.467n {vdd} 2175.967n 0 2375.467n 0 2375.967n {vdd} 2408.800n {vdd} 2409.300n 0 2475.467n 0 2475.967n {vdd} 2508.800n {vdd} 2509.300n 0 2542.133n 0 2542.633n {vdd} 2575.467n {vdd} 2575.967n 0 2742.133n 0 2742.633n {vdd} 2775.467n {vdd} 2775.967n 0 2908.800n 0 2909.300n {vdd} 2942.133n {vdd} 2942.633n 0 3008.800n 0 3009.300n {vdd} 3075.467n {vdd} 3075.967n 0 3108.800n 0 3109.300n {vdd} 3142.133n {vdd} 3142.633n 0 3242.133n 0 3242.633n {vdd} 3275.467n {vdd} 3275.967n 0 3342.133n 0 3342.633n {vdd} 3408.800n {vdd} 3409.300n 0 3442.133n 0 3442.633n {vdd} 3608.800n {vdd} 3609.300n 0 3642.133n 0 3642.633n {vdd} 3675.467n {vdd} 3675.967n 0 3708.800n 0 3709.300n {vdd} 3742.133n {vdd} 3742.633n 0 3808.800n 0 3809.300n {vdd} 3842.133n {vdd} 3842.633n 0 3908.800n 0 3909.300n {vdd} 3975.467n {vdd} 3975.967n 0)
vdata2 d2 0 pwl(0 0 8.800n 0 9.300n {vdd} 408.800n {vdd} 409.300n 0 442.133n 0 442.633n {vdd} 475.467n {vdd} 475.967n 0 575.467n 0 575.967n {vdd} 608.800n {vdd} 609.300n 0 675.467n 0 675.967n {vdd} 708.800n {vdd} 709.300n 0 942.133n 0 942.633n {vdd} 1008.800n {vdd} 1009.300n 0 1042.133n 0 1042.633n {vdd} 1075.467n {vdd} 1075.967n 0 1175.467n 0 1175.967n {vdd} 1208.800n {vdd} 1209.300n 0 1275.467n 0 1275.967n {vdd} 1308.800n {vdd} 1309.300n 0 1342.133n 0 1342.633n {vdd} 1408.800n {vdd} 1409.300n 0 1442.133n 0 1442.633n {vdd} 1475.467n {vdd} 1475.967n 0 1608.800n 0 1609.300n {vdd} 1642.133n {vdd} 1642.633n 0 1808.800n 0 1809.300n {vdd} 1975.467n {vdd} 1975.967n 0 2342.133n 0 2342.633n {vdd} 2375.467n {vdd} 2375.967n 0 2475.467n 0 2475.967n {vdd} 2508.800n {vdd} 2509.300n 0 2708.800n 0 2709.300n {vdd} 2742.133n {vdd} 2742.633n 0 2775.467n 0 2775.967n {vdd} 2842.133n {vdd} 2842.633n 0 2875.467n 0 2875.967n {vdd} 2942.133n {vdd} 2942.633n 0 3008.800n 0 3009.300n {vdd} 3075.467n {vdd} 3075.967n 0 3108.800n 0 3109.300n {vdd} 3175.467n {vdd} 3175.967n 0 3208.800n 0 3209.300n {vdd} 3275.467n {vdd} 3275.967n 0 3308.800n 0 3309.300n {vdd} 3375.467n {vdd} 3375.967n 0 3442.133n 0 3442.633n {vdd} 3475.467n {vdd} 3475.967n 0 3575.467n 0 3575.967n {vdd} 3642.133n {vdd} 3642.633n 0 3842.133n 0 3842.633n {vdd} 3875.467n {vdd} 3875.967n 0 3942.133n 0 3942.633n {vdd})
vdata3 d3 0 pwl(0 0 442.133n 0 442.633n {vdd} 475.467n {vdd} 475.967n 0 508.800n 0 509.300n {vdd} 675.467n {vdd} 675.967n 0 742.133n 0 742.633n {vdd} 775.467n {vdd} 775.967n 0 808.800n 0 809.300n {vdd} 875.467n {vdd} 875.967n 0 942.133n 0 942.633n {vdd} 1008.800n {vdd} 1009.300n 0 1075.467n 0 1075.967n {vdd} 1108.800n {vdd} 1109.300n 0 1142.133n 0 1142.633n {vdd} 1175.467n {vdd} 1175.967n 0 1208.800n 0 1209.300n {vdd} 1242.133n {vdd} 1242.633n 0 1308.800n 0 1309.300n {vdd} 1342.133n {vdd} 1342.633n 0 1375.467n 0 1375.967n {vdd} 1408.800n {vdd} 1409.300n 0 1508.800n 0 1509.300n {vdd} 1608.800n {vdd} 1609.300n 0 1642.133n 0 1642.633n {vdd} 1675.467n {vdd} 1675.967n 0 2075.467n 0 2075.967n {vdd} 2108.800n {vdd} 2109.300n 0 2275.467n 0 2275.967n {vdd} 2308.800n {vdd} 2309.300n 0 2408.800n 0 2409.300n {vdd} 2442.133n {vdd} 2442.633n 0 2508.800n 0 2509.300n {vdd} 2542.133n {vdd} 2542.633n 0 2608.800n 0 2609.300n {vdd} 2642.133n {vdd} 2642.633n 0 2842.133n 0 2842.633n {vdd} 2875.467n {vdd} 2875.967n 0 2975.467n 0 2975.967n {vdd} 3008.800n {vdd} 3009.300n 0 3075.467n 0 3075.967n {vdd} 3108.800n {vdd} 3109.300n 0 3208.800n 0 3209.300n {vdd} 3308.800n {vdd} 3309.300n 0 3342.133n 0 3342.633n {vdd} 3475.467n {vdd} 3475.967n 0 3575.467n 0 3575.967n {vdd} 3642.133n {vdd} 3642.633n 0 3675.467n 0 3675.967n {vdd} 3742.133n {vdd} 3742.633n 0 3808.800n 0 3809.300n {vdd} 3875.467n {vdd} 3875.967n 0 3942.133n 0 3942.633n {vdd})
vdata4 d4 0 pwl(0 0 8.800n 0 9.300n {vdd} 508.800n {vdd} 509.300n 0 608.800n 0 609.300n {vdd} 642.133n {vdd} 642.633n 0 708.800n 0 709.300n {vdd} 742.133n {vdd} 742.633n 0 775.467n 0 775.967n {vdd} 808.800n {vdd} 809.300n 0 842.133n 0 842.633n {vdd} 875.467n {vdd} 875.967n 0 908.800n 0 909.300n {vdd} 942.133n {vdd} 942.633n 0 975.467n 0 975.967n {vdd} 1008.800n {vdd} 1009.300n 0 1042.133n 0 1042.633n {vdd} 1108.800n {vdd} 1109.300n 0 1142.133n 0 1142.633n {vdd} 1175.467n {vdd} 1175.967n 0 1208.800n 0 1209.300n {vdd} 1242.133n {vdd} 1242.633n 0 1308.800n 0 1309.300n {vdd} 1375.467n {vdd} 1375.967n 0 1575.467n 0 1575.967n {vdd} 1608.800n {vdd} 1609.300n 0 3208.800n 0 3209.300n {vdd} 3242.133n {vdd} 3242.633n 0 3275.467n 0 3275.967n {vdd} 3308.800n {vdd} 3309.300n 0 3442.133n 0 3442.633n {vdd} 3475.467n {vdd} 3475.967n 0 3508.800n 0 3509.300n {vdd} 3575.467n {vdd} 3575.967n 0 3642.133n 0 3642.633n {vdd} 3675.467n {vdd} 3675.967n 0 3808.800n 0 3809.300n {vdd} 3842.133n {vdd} 3842.633n 0 3875.467n 0 3875.967n {vdd} 3942.133n {vdd} 3942.633n 0 3975.467n 0 3975.967n {vdd})
vdata5 d5 0 pwl(0 0 875.467n 0 875.967n {vdd} 908.800n {vdd} 909.300n 0 1008.800n 0 1009.300n {vdd} 1042.133n {vdd} 1042.633n 0 1108.800n 0 1109.300n {vdd} 1142.133n {vdd} 1142.633n 0 1275.467n 0 1275.967n {vdd} 1308.800n {vdd} 1309.300n 0 1408.800n 0 1409.300n {vdd} 1475.467n {vdd} 1475.967n 0 3108.800n 0 3109.300n {vdd} 3175.467n {vdd} 3175.967n 0 3308.800n 0 3309.300n {vdd} 3342.133n {vdd} 3342.633n 0 3375.467n 0 3375.967n {vdd} 3442.133n {vdd} 3442.633n 0 3675.467n 0 3675.967n {vdd} 3708.800n {vdd} 3709.300n 0 3742.133n 0 3742.633n {vdd} 3775.467n {vdd} 3775.967n 0)
