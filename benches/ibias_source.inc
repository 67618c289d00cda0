* IBIAS reference source of the benches

* An off-chip 5 uA source with 1.8 V compliance, 10 MOhm and 0.5 pF of pad and wire. The tanh
* turns the current off smoothly as the pin reaches 1.8 V, as a cascoded PMOS source would.
.subckt ibias_source OUT VSS
bsource VSS OUT i={5u*max(tanh((1.8-v(OUT,VSS))/0.05), 0)}
rsource OUT VSS 10meg
csource OUT VSS 0.5p
.ends ibias_source
