* Petlux model blocks: the converter core with its supply and bias
* The decks around it force what holds the loop open, so that the integration node, the
* detector and the one-shot are measured as blocks, each loaded by the next.

vsupply vdd 0 {vdd}
xcore ipd nb pd range rst vdd 0 petlux_core
* RANGE static at range times VDD through 1 kOhm, as in the bench frame; model/bench.py gives
* range (0 or 1) to every block deck. With the source straight on the pin, the reset deck at
* 1 nA and tt stopped on a timestep too small as the forced TRIG edge began.
vrange rangesrc 0 {range*vdd}
rrange rangesrc range 1k

* bias from the bench IBIAS source
xibias ibias 0 ibias_source
xbias ibias pd nb vdd 0 petlux_bias
xwiring ipd nb pd rst 0 petlux_wiring
