* leakfit capacitance circuit ${cell} ${corner}
.include ${header}
.include ${netlist}
.option gmin=1e-18 abstol=${abstol} reltol=${reltol} chgtol=${chgtol} method=gear

* SUPPLY AND VIRTUAL GROUND
* VVG has a DC value for sweeps, a unit AC value and a ramp that each
* transient sets by alter. VGND, every input pin and the supply are read
* through a 0 V source in series, whose current is the current into the pin.
vsupply supply 0 ${vdd}
vsense_vdd supply pvdd 0
vvg vvg 0 dc 0 ac 1 pwl(0 0 1 0)
vsense_vgnd vvg vgnd 0

* INPUT DRIVERS
* A pin is the sum of a level source and a copy of VVG, so altering the two
* sets it to 1 (VDD), 0 (gated logic, at VVG) or L (always-on driver, at ground).
${drivers}

* CELL
xcell ${ports} ${cell}

.end
