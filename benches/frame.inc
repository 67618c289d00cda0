* Petlux bench frame: the outside world around the analog top
* The deck adds the supply (node vddsrc), the photocurrent (iph from node ipd) and the PD drive
* (node pdsrc), and sets the parameter range.

* supply source resistance
rsupply vddsrc vdd 1

* IBIAS reference
.include $ROOT/benches/ibias_source.inc
* the 0 V source reads the reference current into the pin
xibias ibiassrc 0 ibias_source
vibias ibiassrc ibias 0

* photodiode: 50 fA dark current and 30 fF junction
idark ipd 0 50f
cdiode ipd 0 30f

* PD through 1 kOhm
rpd pdsrc pd 1k

* RANGE through 1 kOhm, static at range times VDD
.param range = 0
vrange rangesrc 0 {range*vdd}
rrange rangesrc range 1k

* output load
cpulse pulse 0 100f

xdut ipd ibias pd range pulse vdd 0 petlux_analog
