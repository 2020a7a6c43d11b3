* device noise of the jitter sources at one point of their cycle, every port held
.param vdd=0.7 res_scale=1 cap_scale=1 wire_cap=0.15f
.param bit2=0 bit1=1 bit0=1            $ band 3
* Mid-rise of each cell by default. The bench sets every port from a point of the running block.
.param stage_inp=0.35 stage_inn=0.35 stage_outp=0.35 stage_outn=0.35 stage_vbn=0.30 stage_vbp=0.36
.param tap_in=0.35 tap_out=0.35
.param comb_t0=0.7 comb_t1=0 comb_t2=0.35 comb_t3=0 comb_t4=0 comb_t5=0.7 comb_t6=0.7 comb_t7=0.7
.param comb_out=0.35 comb_win=0
.param buffer_in=0.35 buffer_out=0.35
.param refbuf_ref=0.35 refbuf_inp=0.35 refbuf_inn=0.35
* KLU breaks .noise in ngspice, so these runs keep the default solver. Without a 1 GOhm shunt
* on every node some held points of the delay cell at ff find no operating point; it moves
* the noise by under 0.1 %.
.options method=trap rshunt=1e9

* SUPPLY AND BAND
Vdd vdd 0 {vdd}
Vband2 band2 0 {vdd*bit2}
Vband1 band1 0 {vdd*bit1}
Vband0 band0 0 {vdd*bit0}

* DELAY CELL
* The bias is held noiseless here; its own noise is a source of its own.
Vstage_inp stage_inp 0 {stage_inp}
Vstage_inn stage_inn 0 {stage_inn}
Vstage_outp stage_outp 0 dc {stage_outp} ac 1
Vstage_outn stage_outn 0 dc {stage_outn} ac 1
Vstage_vbn stage_vbn 0 {stage_vbn}
Vstage_vbp stage_vbp 0 {stage_vbp}
Xstage stage_inp stage_inn stage_outp stage_outn stage_vbn stage_vbp band2 band1 band0 vdd 0 delay_cell
Hstage_outp sense_stage_outp 0 Vstage_outp 1
Hstage_outn sense_stage_outn 0 Vstage_outn 1

* MAIN TAP
Vtap_in tap_in 0 {tap_in}
Vtap_out tap_out 0 dc {tap_out} ac 1
Xtap tap_in tap_out vdd 0 tap
Htap_out sense_tap_out 0 Vtap_out 1

* COMBINER
Vcomb_t0 comb_t0 0 {comb_t0}
Vcomb_t1 comb_t1 0 {comb_t1}
Vcomb_t2 comb_t2 0 {comb_t2}
Vcomb_t3 comb_t3 0 {comb_t3}
Vcomb_t4 comb_t4 0 {comb_t4}
Vcomb_t5 comb_t5 0 {comb_t5}
Vcomb_t6 comb_t6 0 {comb_t6}
Vcomb_t7 comb_t7 0 {comb_t7}
Vcomb_out comb_out 0 dc {comb_out} ac 1
Vcomb_win comb_win 0 {comb_win}
Xcomb comb_t0 comb_t1 comb_t2 comb_t3 comb_t4 comb_t5 comb_t6 comb_t7 comb_out comb_win vdd 0 combiner
Hcomb_out sense_comb_out 0 Vcomb_out 1

* OUTPUT BUFFER
Vbuffer_in buffer_in 0 {buffer_in}
Vbuffer_out buffer_out 0 dc {buffer_out} ac 1
Xbuffer buffer_in buffer_out vdd 0 out_buffer
Hbuffer_out sense_buffer_out 0 Vbuffer_out 1

* REFERENCE BUFFER
Vrefbuf_ref refbuf_ref 0 {refbuf_ref}
Vrefbuf_inp refbuf_inp 0 dc {refbuf_inp} ac 1
Vrefbuf_inn refbuf_inn 0 dc {refbuf_inn} ac 1
Xrefbuf refbuf_ref refbuf_inp refbuf_inn vdd 0 refbuf
Hrefbuf_inp sense_refbuf_inp 0 Vrefbuf_inp 1
Hrefbuf_inn sense_refbuf_inn 0 Vrefbuf_inn 1

* NOISE CURRENT INTO EACH HELD OUTPUT
* The sense voltage is the held source's current at 1 V/A, so onoise is the current in A/rtHz.
.control
noise v(sense_stage_outp) Vstage_outp dec 20 10k 12g
print inoise_total onoise_total
noise v(sense_tap_out) Vtap_out dec 20 10k 12g
print inoise_total onoise_total
noise v(sense_comb_out) Vcomb_out dec 20 10k 12g
print inoise_total onoise_total
noise v(sense_buffer_out) Vbuffer_out dec 20 10k 12g
print inoise_total onoise_total
.endc
.end
