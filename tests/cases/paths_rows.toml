# Chains that read past the bound at one index transition of their first cell, timed there whenever the gate runs
# at their corner. The index counts from one along the first cell's index_1 at that corner.

[[row]]
case = "paths_inv1_fo1"
corner = "typ_0p60V_125C"
index = 12
found = "+10.01 % falling input at 5.790 ns, OpenSTA 2.56675 ns against ngspice 2.33321 ns (libraries of commit 8feedf6)"

[[row]]
case = "paths_inv1_fo1"
corner = "typ_0p20V_m40C"
index = 11
found = "+15.46 % falling input at 219.2 us (libraries of commit 8782088)"

[[row]]
case = "paths_inv1_inv2"
corner = "typ_0p20V_25C"
index = 9
found = "+11.48 % falling input at 6.569 us (libraries of commit 8782088)"

[[row]]
case = "paths_inv1_fo12"
corner = "typ_0p20V_25C"
index = 1
found = "-10.63 % falling input at 437.2 ns (libraries of commit 8782088)"

[[row]]
case = "paths_inv1_inv2"
corner = "typ_0p40V_m40C"
index = 13
found = "+11.36 % falling input at 2.441 us (libraries of commit 8782088)"

[[row]]
case = "paths_inv1_fo12"
corner = "typ_0p40V_m40C"
index = 1
found = "-11.10 % falling input at 18.11 ns (libraries of commit 8782088)"

[[row]]
case = "paths_inverters_graded"
corner = "typ_0p40V_25C"
index = 14
found = "+12.81 % falling input at 515.8 ns (libraries of commit 8782088)"

[[row]]
case = "paths_inv1_fo12"
corner = "typ_0p40V_25C"
index = 1
found = "-11.42 % falling input at 3.826 ns (libraries of commit 8782088)"

[[row]]
case = "paths_inverters_graded"
corner = "typ_0p40V_125C"
index = 13
found = "+12.91 % falling input at 45.42 ns (libraries of commit 8782088)"

[[row]]
case = "paths_inv1_fo12"
corner = "typ_0p40V_125C"
index = 1
found = "-11.47 % falling input at 0.7588 ns (libraries of commit 8782088)"

[[row]]
case = "paths_inv4_buf4"
corner = "typ_0p20V_m40C"
index = 9
found = "+11.66 % falling input at 124.2 us (libraries of commit 8782088)"

[[row]]
case = "paths_inv4_buf4"
corner = "typ_0p40V_m40C"
index = 14
found = "+13.67 % falling input at 2.441 us (libraries of commit 8782088)"

[[row]]
case = "paths_inv4_buf4"
corner = "typ_0p40V_25C"
index = 15
found = "+15.90 % falling input at 515.8 ns (libraries of commit 8782088)"

[[row]]
case = "paths_inv4_buf4"
corner = "typ_0p40V_125C"
index = 11
found = "+13.09 % falling input at 25.32 ns (libraries of commit 8782088)"

[[row]]
case = "paths_inv4_buf4"
corner = "typ_0p60V_25C"
index = 14
found = "+10.38 % falling input at 26.28 ns (libraries of commit 8782088)"

[[row]]
case = "paths_inv4_buf4"
corner = "typ_0p60V_125C"
index = 17
found = "+12.60 % falling input at 16.14 ns (libraries of commit 8782088)"

[[row]]
case = "paths_inverters_graded"
corner = "typ_0p60V_125C"
index = 15
found = "+10.56 % falling input at 16.14 ns (libraries of commit 8782088)"
