* leakfit block ${block} ${corner} vector ${vector} ${footer_text}
.include ${header}
.include ${netlist}
.option gmin=1e-18 abstol=${abstol} reltol=${reltol} chgtol=${chgtol} method=gear

* SUPPLY
* VPWR and VPB of every instance hang on one source, so its current is the
* block's supply current.
vsupply pvdd 0 ${vdd}

* SLEEP
* SLEEP is the edge plus an offset. The offset at -VDD holds SLEEP low for
* the DC balance, and at 0 V it leaves the edge as it is for the transient.
vedge sleep_edge 0 pwl(0 ${vdd} ${edge_start} ${vdd} ${edge_end} 0)
voffset sleep sleep_edge 0

* FOOTER
${footer}

* PRIMARY INPUTS
${inputs}

* INSTANCES
${instances}

.end
