// ---------------------------------------------------------------------------
// biquad.sv  Gm-C section, two nodes and four cells
// ---------------------------------------------------------------------------

module biquad (
  input  logic clk,
  input  logic rst,
  input  real  dt,
  input  real  gmb,
  input  real  go,
  input  real  c3,
  input  real  tau,
  input  real  c1,
  input  real  c2,
  input  real  ga,
  input  real  gb,
  input  real  vin,
  output real  va,
  output real  vb
);

  real i1, i2, i3, i4;
  real va_neg, vb_neg;
  real dva, dvb, dva_prev, dvb_prev;

  assign va_neg = -va;
  assign vb_neg = -vb;

  // input, damping, A to B, B back to A
  gm_cell gm1 (.clk, .rst, .dt, .gmb, .go, .c3, .tau, .vin(vin),    .vout(va), .iout(i1));
  gm_cell gm2 (.clk, .rst, .dt, .gmb, .go, .c3, .tau, .vin(va_neg), .vout(va), .iout(i2));
  gm_cell gm3 (.clk, .rst, .dt, .gmb, .go, .c3, .tau, .vin(va),     .vout(vb), .iout(i3));
  gm_cell gm4 (.clk, .rst, .dt, .gmb, .go, .c3, .tau, .vin(vb_neg), .vout(va), .iout(i4));

  // C dv/dt = sum of currents, node totals a side
  // ga and gb add to the cells' own go, and ga holds biquad1's damping resistor.
  assign dva = (i1 + i2 + i4 - ga * va) / c1;
  assign dvb = (i3 - gb * vb) / c2;

  // second-order Adams-Bashforth: forward Euler put the cutoff 1.2% high at 0.95 ns
  always @(posedge clk) begin
    if (rst) begin
      va <= 0.0;
      vb <= 0.0;
      dva_prev <= 0.0;
      dvb_prev <= 0.0;
    end else begin
      va <= va + dt * (1.5 * dva - 0.5 * dva_prev);
      vb <= vb + dt * (1.5 * dvb - 0.5 * dvb_prev);
      dva_prev <= dva;
      dvb_prev <= dvb;
    end
  end

endmodule
