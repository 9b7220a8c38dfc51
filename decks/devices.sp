* leakfit device circuit ${corner}
.include ${header}
.option gmin=1e-18 abstol=1e-18

* SUPPLY AND NMOS FRAME
vsupply pvdd 0 ${vdd}
${drive}

* PMOS FRAME
* Each PMOS node sits as far below VDD as the NMOS node sits above ground, so
* one sweep gives both kinds the same frame voltages.
edrain dp 0 pvdd dn 1
egate gp 0 pvdd gn 1
esource sp 0 pvdd sn 1

* DEVICES
${devices}

* SENTINEL
vsentinel sentinel 0 1
xsentinel sentinel 0 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

.end
