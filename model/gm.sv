// ---------------------------------------------------------------------------
// gm.sv  bulk-driven transconductor, real-number model
// ---------------------------------------------------------------------------

module gm_cell (
  input  logic clk,
  input  logic rst,
  input  real  dt,
  input  real  gmb,
  input  real  go,
  input  real  c3,
  input  real  tau,
  input  real  vin,
  input  real  vout,
  output real  iout
);

  real target, itr, d, d_prev;

  // i = gmb v (1 - c3 v^2) / (1 + s tau) - go vout, differential, c3 = 1 / (4 V3^2)
  assign target = gmb * vin * (1.0 - c3 * vin * vin);
  assign d = (tau > 0.0) ? (target - itr) / tau : 0.0;

  // second-order Adams-Bashforth, as the nodes
  always @(posedge clk) begin
    if (rst) begin
      itr <= 0.0;
      d_prev <= 0.0;
    end else begin
      itr <= itr + dt * (1.5 * d - 0.5 * d_prev);
      d_prev <= d;
    end
  end

  assign iout = ((tau > 0.0) ? itr : target) - go * vout;

endmodule
