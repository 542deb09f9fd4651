`timescale 1ns/10ps

module shift_tb;

  // the kit models have zero path delays, so each latch output is delayed here
  // by the kit Liberty D-to-Q figure at the smallest slew and load (typ corner)
  localparam real STAGE = 0.18;

  reg gate = 1'b0;
  reg din = 1'b0;
  integer cycle = 0;

  // one latch rank per bit
  wire [3:0] single_q;
  wire [3:0] single_d;

  assign single_d[0] = din;

  genvar i;
  generate
    for (i = 0; i < 4; i = i + 1) begin : single_rank
      wire q_raw;
      sg13g2_dlhq_1 latch (.Q(q_raw), .D(single_d[i]), .GATE(gate));
      assign #(STAGE) single_q[i] = q_raw;
      if (i < 3) begin : link
        assign single_d[i + 1] = single_q[i];
      end
    end
  endgenerate

  // master and slave ranks on opposite phases
  wire gate_n;
  wire [3:0] master_q;
  wire [3:0] slave_q;
  wire [3:0] ms_d;

  sg13g2_inv_1 gate_inverter (.Y(gate_n), .A(gate));

  assign ms_d[0] = din;

  generate
    for (i = 0; i < 4; i = i + 1) begin : master_slave
      wire master_raw;
      wire slave_raw;
      sg13g2_dlhq_1 master (.Q(master_raw), .D(ms_d[i]), .GATE(gate_n));
      assign #(STAGE) master_q[i] = master_raw;
      sg13g2_dlhq_1 slave (.Q(slave_raw), .D(master_q[i]), .GATE(gate));
      assign #(STAGE) slave_q[i] = slave_raw;
      if (i < 3) begin : link
        assign ms_d[i + 1] = slave_q[i];
      end
    end
  endgenerate

  // GATE high for 5 ns of every 10 ns
  always begin
    #5 gate = 1'b1;
    #5 gate = 1'b0;
  end

  // one 1 entered while GATE is low, after four cycles of 0
  initial begin
    #42 din = 1'b1;
    #10 din = 1'b0;
  end

  always @(posedge gate) begin
    cycle = cycle + 1;
  end

  always @(single_q[3]) begin
    if (cycle > 0)
      $display("t=%6.2f ns  single-rank bit 3 -> %b  (GATE high phase %0d)", $realtime, single_q[3], cycle);
  end

  always @(negedge gate) begin
    $display("t=%6.2f ns  end of GATE phase %0d  din=%b  single-rank bits 3..0=%b  master-slave bits 3..0=%b",
             $realtime, cycle, din, single_q, slave_q);
  end

  initial begin
    #105 $finish;
  end

endmodule
