* Start of the low-light range benches: a pre-discharge of 1 uA from 60 ns until the first
* PULSE brings the node to the trip, so that the first discharge from VDD (about ten packets)
* is not simulated at low currents. It then overshoots the trip by under a packet.
vprestart prestart 0 pwl(0 0 60n 0 60.2n 1)
bpre ipd 0 i=1u*v(prestart)*(1 - tanh(20*(v(preflag) - 0.5)))/2
bpreflag 0 preflag i=2u*(1 + tanh(20*(v(pulse) - v(vdd)/2)))/2
cpreflag preflag 0 2f
rpreflag preflag 0 1e12
