.subckt segment pvdd pvss hi lo en sw

xdriver pvdd pvss hi lo en gp gn seg_driver
xswitch pvdd pvss gp gn sw power_switch
xroutes pvss gp gn gate_routes

.ends segment

.subckt gate_routes pvss gp gn

* across the switch array
cgp gp pvss 150f
cgn gn pvss 80f

.ends gate_routes
