`timescale 1ps / 1ps
// Akerin logic with its bring-up driver, one d_cosim instance

module akerin_ctrl_cosim (
    input  logic [4:0]  din,   // {ref, fb, ck, host, rst_n}
    output logic [19:0] dout   // {fb_div, band[2:0], icp[2:0], m4, s[1:0], en, hold, pump_en,
                               //  sel_vco, locked, lol, lor, cal_fail, sw_done, sw_pass}
);

  import "DPI-C" function int akerin_sw_ref(input int rdata);
  import "DPI-C" function int akerin_sw_host(input int lor);

  logic clk_ref, clk_fb, ck, clk_host, rst_n;
  assign {clk_ref, clk_fb, ck, clk_host, rst_n} = din;

  logic        we;
  logic [3:0]  addr;
  logic [15:0] wdata, rdata;
  logic [2:0]  band, icp;
  logic        m4;
  logic [1:0]  s;
  logic        en, hold, pump_en, sel_vco, locked, lol, lor, cal_fail;

  akerin_ctrl u_ctrl (
      .clk_ref (clk_ref),
      .clk_fb  (clk_fb),
      .rst_n   (rst_n),
      .we      (we),
      .addr    (addr),
      .wdata   (wdata),
      .rdata   (rdata),
      .band    (band),
      .icp     (icp),
      .m4      (m4),
      .s       (s),
      .en      (en),
      .hold    (hold),
      .pump_en (pump_en),
      .sel_vco (sel_vco),
      .locked  (locked),
      .lol     (lol),
      .lor     (lor),
      .cal_fail(cal_fail)
  );

  // synchronise the bus master's reset release
  logic [1:0] bus_rst;
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) bus_rst <= '0;
    else bus_rst <= {bus_rst[0], 1'b1};

  // Take each bus cycle from the driver. The call sees rdata as the closing edge samples it, so a
  // read presented in one cycle returns its data at the next call.
  logic done_ref, pass_ref, done_host, pass_host;
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      we       <= 1'b0;
      addr     <= '0;
      wdata    <= '0;
      done_ref <= 1'b0;
      pass_ref <= 1'b0;
    end else if (bus_rst[1]) begin
      /* verilator lint_off UNUSEDSIGNAL */
      int op;
      /* verilator lint_on UNUSEDSIGNAL */
      op = akerin_sw_ref({16'd0, rdata});
      we       <= op[20];
      addr     <= op[19:16];
      wdata    <= op[15:0];
      done_ref <= op[24];
      pass_ref <= op[25];
    end

  // The host's own clock runs the driver's timer and samples the lor pin, with or without the
  // reference.
  always_ff @(posedge clk_host or negedge rst_n)
    if (!rst_n) begin
      done_host <= 1'b0;
      pass_host <= 1'b0;
    end else begin
      /* verilator lint_off UNUSEDSIGNAL */
      int flags;
      /* verilator lint_on UNUSEDSIGNAL */
      flags = akerin_sw_host({31'd0, lor});
      done_host <= flags[24];
      pass_host <= flags[25];
    end

  wire sw_done = done_ref || done_host;
  wire sw_pass = done_ref ? pass_ref : pass_host;

  // Divide the ring clock as the prescaler and swallow counter do. At M = 4 the swallow program gives
  // 16, 17, 18 and 20, and a new N is taken at the wrap.
  logic [4:0] ratio, count;
  logic       fb_div;
  always_comb
    if (m4) ratio = (s == 2'd0) ? 5'd16 : (s == 2'd1) ? 5'd17 : (s == 2'd2) ? 5'd18 : 5'd20;
    else ratio = 5'd12 + {3'd0, s};

  always_ff @(posedge ck or negedge rst_n)
    if (!rst_n) begin
      count  <= '0;
      fb_div <= 1'b0;
    end else begin
      count  <= (count >= ratio - 5'd1) ? 5'd0 : count + 5'd1;
      fb_div <= (count >= ratio - 5'd1) || (count < {1'b0, ratio[4:1]} - 5'd1);
    end

  assign dout = {fb_div, band, icp, m4, s, en, hold, pump_en, sel_vco, locked, lol, lor, cal_fail,
                 sw_done, sw_pass};

endmodule
