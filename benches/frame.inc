* Petlux bench frame: the outside world around the analog top
* The deck adds the supply (node vddsrc), the photocurrent (iph from node ipd) and the PD drive
* (node pdsrc).

* supply source resistance
rsupply vddsrc vdd 1

* IBIAS reference: 5 uA with 1.8 V compliance, 10 MOhm and 0.5 pF
* The tanh turns the source off smoothly as the pin reaches 1.8 V, as a cascoded PMOS source would.
bibias 0 ibias i={5u*max(tanh((1.8-v(ibias))/0.05), 0)}
ribias ibias 0 10meg
cibias ibias 0 0.5p

* photodiode: 50 fA dark current and 30 fF junction
idark ipd 0 50f
cdiode ipd 0 30f

* PD through 1 kOhm
rpd pdsrc pd 1k

* output load
cpulse pulse 0 100f

xdut ipd ibias pd pulse vdd 0 petlux
