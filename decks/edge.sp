* leakfit edge network ${corner}
.include ${header}
.option gmin=1e-18 abstol=${abstol} reltol=1e-4 method=gear

* SLEEP EDGE
vedge sleep 0 pwl(0 ${vdd} ${edge_start} ${vdd} ${edge_end} 0)

* FOOTER
xfooter vgnd sleep 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=${width} l=${length}

* CELLS
* Their fast capacitance, their DC current into VVG and one branch each.
cfast vgnd 0 ${fast}
bleak 0 vgnd i='${leak}'
${branches}

.end
