* leakfit stack circuit ${corner}
.include ${header}

* SOLVER OPTIONS
* The chains are channel-only, so the deck lowers gmin below the project's
* 1e-18 S, which would put 1.8e-18 A across each junction at VDD and, on a
* four-high nfet_01v8 chain near 1.6 V, take 2.7 % of its current. reltol is
* ten times finer than the default, because the inner nodes carry the
* current only to within that tolerance of their voltage.
.option gmin=1e-21 abstol=1e-18 reltol=1e-4

* SUPPLY AND VIRTUAL GROUND
vsupply pvdd 0 ${vdd}
vvg vvg 0 0

* CHAINS
* NMOS chains run from VDD down to the virtual ground with every gate at VVG.
* PMOS chains run from VDD to an output held at VVG with every gate at VDD.
* Every junction has an area and perimeter of 1e-9 (in the kit's um units),
* so the chain carries channel current only.
${chains}

.end
