* leakfit cell circuit ${cell} ${corner}
.include ${header}
.include ${netlist}
.option gmin=1e-18 abstol=1e-18

* SUPPLY AND VIRTUAL GROUND
vsupply pvdd 0 ${vdd}
vvg vvg 0 0
vpin vgnd vvg 0

* INPUT DRIVERS
* A pin is the sum of a level source and a copy of VVG, so altering the two
* sets it to 1 (VDD), 0 (gated logic, at VVG) or L (always-on driver, at ground).
${drivers}

* CELL
xcell ${ports} ${cell}

.end
