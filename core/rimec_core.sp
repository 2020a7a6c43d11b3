.subckt rimec_core ref clk_out band2 band1 band0 trim4 trim3 trim2 trim1 trim0
+ en cal preset arm rst_n smp8 smp7 smp6 smp5 smp4 smp3 smp2 smp1 upl dnl
+ lo hi ref_lost clk_logic clk_ref vctrl vdd vss

* REFERENCE AND LINE
Xrefbuf ref inp inn vdd vss refbuf
Xbias vctrl vbn vbp vmid rst_n vdd vss replica_bias
Xline inp inn vbn vbp band2 band1 band0 t0 t1 t2 t3 t4 t5 t6 t7 t8 clk_ref vdd vss vcdl

* LOOP
Xpfd t0 t8 arm up dn vdd vss pfd
Xpump up dn win trim4 trim3 trim2 trim1 trim0 en cal preset vmid vctrl vdd vss charge_pump CF=500f
Xwindow vctrl lo hi vdd vss vctrl_window

* OUTPUT PATH
Xcombiner t0 t1 t2 t3 t4 t5 t6 t7 comb win vdd vss combiner
Xbuffer comb clk_out vdd vss out_buffer

* MONITORS
Xsampler clk_ref t1 t2 t3 t4 t5 t6 t7 t8 up dn smp8 smp7 smp6 smp5 smp4 smp3 smp2 smp1 upl dnl vdd vss phase_sampler
Xmonitor clk_ref rst_n ref_lost vdd vss ref_monitor
Xdivider ref rst_n clk_logic vdd vss div4

* TAP LOAD BALANCE
* t0 has no sampler data pin and t8 has no combiner input; a tap input stands in for each.
Xdummy0 t0 nc0 vdd vss tap
Xdummy8 t8 nc8 vdd vss tap

.ends rimec_core
