* The current source's switched-capacitor loop, averaged
* Each Csc (21.5 um square, as in the current-source schematic) takes its charge from x once a period,
* and shares a = Csc/(Csc + Cf) of x's sawtooth with it (Cf 47.4 um square), so x sees a mean
* conductance of 2 Csc f / (1 - a/2). A conductance of that size at x gives the loop's operating point
* with the switches at rest: the settle bench starts from it, and the mismatch bench finds each
* sample's own loop from it.
.param csc = {sw_cap_mim_ca*pow(21.5 + sw_cap_mim_dw*1e6, 2)}
.param cf = {sw_cap_mim_ca*pow(47.4 + sw_cap_mim_dw*1e6, 2)}
.param share = {csc/(csc + cf)}
.param gavg = {2*csc/(tclk*(1 - share/2))}
