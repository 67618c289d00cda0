* Petlux model blocks: the converter core with its supply and bias
* The decks around it force what holds the loop open, so that the integration node, the
* detector and the one-shot are measured as blocks, each loaded by the next.

vsupply vdd 0 {vdd}
xcore ipd nb pd range rst vdd 0 petlux_core
vrange range 0 0

* bias from the bench IBIAS source
xibias ibias 0 ibias_source
xbias ibias pd nb vdd 0 petlux_bias
xwiring ipd nb pd rst 0 petlux_wiring
