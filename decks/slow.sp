* leakfit slow-node circuit ${cell} ${corner}
.include ${header}
.include ${netlist}
.option gmin=1e-18 abstol=${abstol} reltol=${reltol} method=gear

* SUPPLY AND VIRTUAL GROUND
* As in the capacitance circuit: VVG has a DC value and a unit AC value, and
* VGND, every input pin and the supply are read through 0 V sources.
vsupply supply 0 ${vdd}
vsense_vdd supply pvdd 0
vvg vvg 0 dc 0 ac 1
vsense_vgnd vvg vgnd 0

* INPUT DRIVERS
${drivers}

* NODE HOLDERS
* Each inner node that the ported netlist brings out is joined to a holder
* through a resistor, which alter sets to 1e21 ohm (node free) or to 1 ohm
* (node held). The holder is a source on top of a copy of VVG, whose
* gain alter sets to 0 (held at an absolute voltage) or to the state's
* shear s (held at s times VVG plus an offset, the sheared grid).
${holders}

* CELL
xcell ${ports} ${cell}__ported

.end
