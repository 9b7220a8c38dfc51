* hard-driven exponential diode that defeats gmin stepping
* The diode is a behavioural source with no junction limiting. Newton from
* zero overshoots far past its knee and no gmin across the node holds it back
* against the 1 ohm feed, so the gmin ladder fails and source stepping ends it.

vsupply supply 0 100
rseries supply anode 1
bdiode anode 0 i=1e-14*(exp(v(anode)/0.025)-1)
.end
