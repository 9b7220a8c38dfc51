* leakfit footer kick circuit ${corner} w=${width}
.include ${header}
.option gmin=1e-18 abstol=${abstol} reltol=${reltol} method=gear

* SLEEP EDGE
* The footer is on and holds the drain at 0 V until SLEEP falls.
vsleep sleep 0 pwl(0 ${vdd} ${edge_start} ${vdd} ${edge_end} 0)

* LOAD
* A linear capacitor from the drain to ground. Each run sets its value by alter.
cload vvg 0 ${load}

* FOOTER
* Source and bulk at ground, with no diffusion areas given.
xfooter vvg sleep 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=${width} l=${length}

.end
