* leakfit stack circuit ${corner}
.include ${header}
.option gmin=1e-18 abstol=1e-18

* SUPPLY AND VIRTUAL GROUND
vsupply pvdd 0 ${vdd}
vvg vvg 0 0

* CHAINS
* NMOS chains run from VDD down to the virtual ground with every gate at VVG.
* PMOS chains run from VDD to an output held at VVG with every gate at VDD.
${chains}

.end
