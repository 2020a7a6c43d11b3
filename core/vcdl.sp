.subckt vcdl inp inn vbn vbp band2 band1 band0 t0 t1 t2 t3 t4 t5 t6 t7 t8 s0 vdd vss

* STAGES
* d0 makes phase 0 from the reference so every phase leaves an identical cell, and d9
* gives phase 8 the same load as the others.
Xd0 inp inn p0 n0 vbn vbp band2 band1 band0 vdd vss delay_cell
Xd1 p0 n0 p1 n1 vbn vbp band2 band1 band0 vdd vss delay_cell
Xd2 p1 n1 p2 n2 vbn vbp band2 band1 band0 vdd vss delay_cell
Xd3 p2 n2 p3 n3 vbn vbp band2 band1 band0 vdd vss delay_cell
Xd4 p3 n3 p4 n4 vbn vbp band2 band1 band0 vdd vss delay_cell
Xd5 p4 n4 p5 n5 vbn vbp band2 band1 band0 vdd vss delay_cell
Xd6 p5 n5 p6 n6 vbn vbp band2 band1 band0 vdd vss delay_cell
Xd7 p6 n6 p7 n7 vbn vbp band2 band1 band0 vdd vss delay_cell
Xd8 p7 n7 p8 n8 vbn vbp band2 band1 band0 vdd vss delay_cell
Xd9 p8 n8 p9 n9 vbn vbp band2 band1 band0 vdd vss delay_cell

* MAIN TAPS
Xtap0 p0 t0 vdd vss tap
Xtap1 p1 t1 vdd vss tap
Xtap2 p2 t2 vdd vss tap
Xtap3 p3 t3 vdd vss tap
Xtap4 p4 t4 vdd vss tap
Xtap5 p5 t5 vdd vss tap
Xtap6 p6 t6 vdd vss tap
Xtap7 p7 t7 vdd vss tap
Xtap8 p8 t8 vdd vss tap

* SECOND TAPS
* Phase 0 feeds the sampler clock, clk_ref and ref_monitor. The other phases drive
* a capacitor close to that load (about ten flip-flop clock pins).
Xsec0 p0 s0 vdd vss tap
Xsec1 p1 s1 vdd vss tap
Xsec2 p2 s2 vdd vss tap
Xsec3 p3 s3 vdd vss tap
Xsec4 p4 s4 vdd vss tap
Xsec5 p5 s5 vdd vss tap
Xsec6 p6 s6 vdd vss tap
Xsec7 p7 s7 vdd vss tap
Xsec8 p8 s8 vdd vss tap
Cdummy1 s1 vss {6f*cap_scale}
Cdummy2 s2 vss {6f*cap_scale}
Cdummy3 s3 vss {6f*cap_scale}
Cdummy4 s4 vss {6f*cap_scale}
Cdummy5 s5 vss {6f*cap_scale}
Cdummy6 s6 vss {6f*cap_scale}
Cdummy7 s7 vss {6f*cap_scale}
Cdummy8 s8 vss {6f*cap_scale}

* COMPLEMENT RAIL TAPS
* Two unused taps on every complement rail keep both rails equally loaded.
Xcomp0a n0 c0a vdd vss tap
Xcomp0b n0 c0b vdd vss tap
Xcomp1a n1 c1a vdd vss tap
Xcomp1b n1 c1b vdd vss tap
Xcomp2a n2 c2a vdd vss tap
Xcomp2b n2 c2b vdd vss tap
Xcomp3a n3 c3a vdd vss tap
Xcomp3b n3 c3b vdd vss tap
Xcomp4a n4 c4a vdd vss tap
Xcomp4b n4 c4b vdd vss tap
Xcomp5a n5 c5a vdd vss tap
Xcomp5b n5 c5b vdd vss tap
Xcomp6a n6 c6a vdd vss tap
Xcomp6b n6 c6b vdd vss tap
Xcomp7a n7 c7a vdd vss tap
Xcomp7b n7 c7b vdd vss tap
Xcomp8a n8 c8a vdd vss tap
Xcomp8b n8 c8b vdd vss tap

* DUMMY STAGE LOAD
Xd9pa p9 d9pa vdd vss tap
Xd9pb p9 d9pb vdd vss tap
Xd9na n9 d9na vdd vss tap
Xd9nb n9 d9nb vdd vss tap

.ends vcdl
