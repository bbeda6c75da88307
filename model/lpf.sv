// ---------------------------------------------------------------------------
// lpf.sv  fourth-order Gm-C low-pass, two biquads
// ---------------------------------------------------------------------------

module lpf (
  input  logic clk,
  input  logic rst,
  input  real  dt,
  input  real  gmb,
  input  real  go,
  input  real  c3,
  input  real  tau,
  input  real  bq1_c1,
  input  real  bq1_c2,
  input  real  bq1_ga,
  input  real  bq1_gb,
  input  real  bq2_c1,
  input  real  bq2_c2,
  input  real  bq2_ga,
  input  real  bq2_gb,
  input  real  vin,
  output real  vout
);

  real a1, m1, a2;

  biquad bq1 (.clk, .rst, .dt, .gmb, .go, .c3, .tau, .c1(bq1_c1), .c2(bq1_c2),
              .ga(bq1_ga), .gb(bq1_gb), .vin(vin), .va(a1), .vb(m1));
  biquad bq2 (.clk, .rst, .dt, .gmb, .go, .c3, .tau, .c1(bq2_c1), .c2(bq2_c2),
              .ga(bq2_ga), .gb(bq2_gb), .vin(m1), .va(a2), .vb(vout));

endmodule
