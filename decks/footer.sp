* leakfit footer circuit ${corner} w=${width}
.include ${header}
.option gmin=1e-18 abstol=1e-18

* VIRTUAL GROUND
* The drain is read through a 0 V source in series, whose current is the
* current out of the virtual ground into the drain.
vvg vvg 0 0
vsense_vgnd vvg drain 0

* FOOTER ASLEEP
* Gate, source and bulk at ground, with no diffusion areas given.
xfooter drain 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=${width} l=${length}

.end
