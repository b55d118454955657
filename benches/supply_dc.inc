* SUPPLY, BIAS CURRENT AND REFERENCES
vsup vdd 0 {vdd}
ibias vdd ibias 10u
vrefp0 vrefp0 0 0.8
rrefp vrefp0 vrefp 50
vrefn0 vrefn0 0 0.4
rrefn vrefn0 vrefn 50
vcm0 vcm0 0 0.6
rcm vcm0 vcm 50
