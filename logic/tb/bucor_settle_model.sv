`timescale 1ns / 1ps
// Settling of the BUCOR buffer after each change of its fast pin.
module bucor_settle_model #(
    // Worst modeswitch figures of signoff run signoff/bucor.toml, both at ss_hot
    parameter real TO_FAST_NS = 1465.0,
    parameter real TO_LP_NS = 2345.0
) (
    input  logic fast,
    output logic settled,      // the buffer has settled in the mode that fast shows
    output logic settled_mode  // last mode the buffer has settled in
);

  real change_ns = 0.0;

  initial begin
    settled = 1'b0;
    settled_mode = 1'bx;
  end

  function automatic real settle_ns(logic mode);
    if (mode === 1'b1) return TO_FAST_NS;
    if (mode === 1'b0) return TO_LP_NS;
    return 1.0e12;
  endfunction

  // Each change starts its own timer. A timer that finds a later change on expiry does nothing.
  always @(fast) begin
    change_ns = $realtime;
    settled = 1'b0;
    fork
      begin
        #(settle_ns(fast));
        if ($realtime - change_ns >= settle_ns(fast) - 1.0e-3) begin
          settled = 1'b1;
          settled_mode = fast;
        end
      end
    join_none
  end

endmodule
