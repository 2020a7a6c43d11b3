// Replica bias: Vctrl to the starving bias through its pole.
`timescale 1s/1fs
module replica_bias (
  input  real  vctrl,
  input  logic tick,    // any line edge, so the bias is current when read
  output real  vbias
);

  `include "params.svh"

  real tau;
  real last_time;
  real last_vctrl;

  initial begin
    tau        = params_scalar("bias_tau");
    if (tau <= 0.0) $fatal(1, "replica_bias: bias_tau %g", tau);
    vbias      = params_scalar("vmid");
    last_vctrl = vbias;
    last_time  = 0.0;
  end

  // tau dVbias/dt = Vctrl - Vbias, with Vctrl held since the last event
  function automatic void advance();
    real dt;
    dt = $realtime - last_time;
    if (dt > 0.0) vbias = last_vctrl + (vbias - last_vctrl) * $exp(-dt / tau);
    last_time  = $realtime;
    last_vctrl = vctrl;
  endfunction

  always @(vctrl or tick) advance();

endmodule
