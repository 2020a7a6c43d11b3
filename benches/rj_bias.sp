* bias and pump noise at the lock point, the line at rest as the bias's load
.param vdd=0.7 res_scale=1 cap_scale=1 wire_cap=0.15f
.param bit2=0 bit1=1 bit0=1            $ band 3
.param vhold=0.335
.param up=0 dn=0
* KLU breaks .noise in ngspice, so these runs keep the default solver. Without a 1 GOhm shunt
* on every node some held points of the delay cell at ff find no operating point; it moves
* the noise by under 0.1 %.
.options method=trap rshunt=1e9

* SUPPLY AND BAND
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vband2 band2 0 {vdd*bit2}
Vband1 band1 0 {vdd*bit1}
Vband0 band0 0 {vdd*bit0}

* HELD CONTROL VOLTAGE
* The noise current into the held node is the pump's, seen through 1 V/A.
Vctrl vctrl 0 dc {vhold} ac 1
Hpump sense_pump 0 Vctrl 1

* BIAS AND LINE AT REST
Xbias vctrl vbn vbp vmid en vdd 0 replica_bias
Vref ref 0 0
Xrefbuf ref inp inn vdd 0 refbuf
Xline inp inn vbn vbp band2 band1 band0 t0 t1 t2 t3 t4 t5 t6 t7 t8 s0 vdd 0 vcdl
Cs0 s0 0 {6f*cap_scale}

* PUMP
* Mid trim code, enabled, calibration and preset off. up and dn high together are its
* point in the PFD's overlap, both low its idle point.
Vup up 0 {vdd*up}
Vdn dn 0 {vdd*dn}
Vwin win 0 0
Vcal cal 0 0
Vpreset preset 0 0
Vtrim4 trim4 0 {vdd}
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0
Xpump up dn win trim4 trim3 trim2 trim1 trim0 en cal preset vmid vctrl vdd 0 charge_pump CF=500f

.control
noise v(vbp) Vctrl dec 20 10k 12g
print inoise_total onoise_total
noise v(vbn) Vctrl dec 20 10k 12g
print inoise_total onoise_total
.endc
.end
