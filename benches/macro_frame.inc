* Petlux macro bench frame: the outside world around the whole macro
* The deck adds the supply (node vddsrc), the PD drive (node pdsrc), the clock (node clk) and
* any photocurrent (iph from node ipd).

* supply source resistance
rsupply vddsrc vdd 1

* IBIAS reference
.include $ROOT/benches/ibias_source.inc
xibias ibiassrc 0 ibias_source
vibias ibiassrc ibias 0

* photodiode
idark ipd 0 50f
cdiode ipd 0 30f

* PD through 1 kOhm
rpd pdsrc pd 1k

* RANGE = 0 through 1 kOhm
vrange rangesrc 0 0
rrange rangesrc range 1k

* window select, 64 clk cycles
vwsel0 wsel0 0 0
vwsel1 wsel1 0 0

* output loads
cpulse pulse 0 100f
ccount0 count0 0 5f
ccount1 count1 0 5f
ccount2 count2 0 5f
ccount3 count3 0 5f
ccount4 count4 0 5f
ccount5 count5 0 5f
ccount6 count6 0 5f
ccount7 count7 0 5f
ccount8 count8 0 5f
ccount9 count9 0 5f
ccount10 count10 0 5f
ccount11 count11 0 5f
ccount12 count12 0 5f
ccount13 count13 0 5f
ccount14 count14 0 5f
ccount15 count15 0 5f
covf ovf 0 5f
cready ready 0 5f

xdut ipd ibias pd range pulse clk wsel0 wsel1
+ count0 count1 count2 count3 count4 count5 count6 count7
+ count8 count9 count10 count11 count12 count13 count14 count15
+ ovf ready vdd 0 petlux
