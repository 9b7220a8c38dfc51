* leakfit component circuit ${corner}
.include ${header}
.option gmin=1e-18 abstol=1e-18

* SUPPLY, DIFFUSION AND GATE
vsupply pvdd 0 ${vdd}
vx x 0 0
vg g 0 0

* PMOS FRAME
* PMOS nodes sit VDD below their real voltages, with the bulks at ground, so
* the devices see the same differences. With the bulks at VDD, Newton fell
* back wherever a PMOS junction came within a microvolt of zero bias, in 3 of
* 183 sweeps at tt for the 20 PMOS footprints of six cells. In this frame no
* sweep fell back at tt, ss or ff with all 41 footprints.
exdiffusion xp 0 x pvdd 1
exgate gp 0 g pvdd 1

* INSTANCES
* Drain and source of an instance meet node x (xp for a PMOS) through a
* zero-volt source each, so no channel current flows and each diffusion's
* current settles to reltol on its own branch. When one shared branch carried
* a much larger current, a forward NMOS junction read 0.9 % off at -0.3875 V.
${instances}

* SENTINEL
vsentinel sentinel 0 1
xsentinel sentinel 0 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

.end
