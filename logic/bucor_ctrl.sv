`timescale 1ns / 1ps
// Mode controller of the BUCOR buffer, driving fast and flagging the settled mode on ready.
module bucor_ctrl #(
    // Worst modeswitch figures of signoff run signoff/bucor.toml (ss_hot) with 50 % margin, in 50 ns cycles
    parameter int unsigned FAST_CYCLES = 44,  // 1.5 x 1.465 us to fast
    parameter int unsigned LP_CYCLES = 71     // 1.5 x 2.345 us to low power
) (
    input  logic clk,
    input  logic rst_n,
    input  logic burst_req,
    output logic fast,
    output logic ready
);

  localparam int unsigned MAX_CYCLES = FAST_CYCLES > LP_CYCLES ? FAST_CYCLES : LP_CYCLES;
  localparam int unsigned WIDTH = MAX_CYCLES > 1 ? $clog2(MAX_CYCLES) : 1;
  localparam logic [WIDTH-1:0] FAST_LOAD = FAST_CYCLES - 1;
  localparam logic [WIDTH-1:0] LP_LOAD = LP_CYCLES - 1;

  logic [1:0] req_sync;
  logic request;
  logic [WIDTH-1:0] count;

  // REQUEST SYNCHRONISER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) req_sync <= 2'b00;
    else req_sync <= {req_sync[0], burst_req};
  end

  assign request = req_sync[1];

  // MODE AND SETTLING COUNT
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fast  <= 1'b0;
      ready <= 1'b0;
      count <= LP_LOAD;
    end else if (request && !fast) begin
      fast  <= 1'b1;
      ready <= 1'b0;
      count <= FAST_LOAD;
    end else if (!request && fast) begin
      // Drop ready a cycle ahead of fast, so the ADC never samples across the mode change.
      if (ready) begin
        ready <= 1'b0;
      end else begin
        fast  <= 1'b0;
        count <= LP_LOAD;
      end
    end else if (count != 0) begin
      count <= count - 1'b1;
    end else begin
      ready <= 1'b1;
    end
  end

endmodule
