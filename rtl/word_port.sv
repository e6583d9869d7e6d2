`timescale 1ps/1fs

// Read and write bursts of eight words on the word clock, one at a time. A read issues cmd_rd,
// arms the gate through the arm serialiser from the rise step to the fall step given, one bit a
// CK cycle and the first word together with cmd_rd, and takes the eight words from the
// deserialiser banks in ring order from its first word edge, counting from the edge that samples
// cmd_rd high. A write issues cmd_wr and passes the eight words on to the serialiser one word
// after that edge.
module word_port #(
  parameter int DQ_BITS = 8
) (
  input  logic clk,
  input  logic rst_n,
  input  logic bin,

  input  logic read_start,
  input  logic read_abort,
  input  logic [6:0] arm_rise,
  input  logic [6:0] arm_fall,
  input  logic [4:0] first_edge,
  input  logic [32*DQ_BITS-1:0] banks,
  output logic cmd_rd,
  output logic [3:0] arm_word,
  output logic arm_half,
  output logic odt_en,
  output logic read_busy,
  output logic [8*DQ_BITS-1:0] read_word,
  output logic read_word_valid,
  output logic [64*DQ_BITS-1:0] burst,
  output logic read_done,

  input  logic write_start,
  input  logic [8*DQ_BITS-1:0] write_word,
  output logic cmd_wr,
  output logic [8*DQ_BITS-1:0] tx_word,
  output logic wen,
  output logic oe,
  output logic write_busy
);

  import phy_pkg::*;

  typedef enum logic [1:0] {READ_IDLE, READ_COMMAND, READ_RUN} read_state_t;

  read_state_t read_state;
  logic [5:0] read_cycle;
  logic [5:0] next_cycle;
  logic [7:0] rise_slot;
  logic [7:0] fall_slot;
  logic [5:0] arm_end;
  logic [4:0] first_edge_held;
  logic [5:0] last_edge;
  logic [2:0] word_index;
  logic [8*DQ_BITS-1:0] bank_word;

  assign next_cycle = read_cycle + 6'd1;
  assign word_index = 3'(next_cycle - 6'(first_edge_held));
  assign arm_end = arm_end_edge(fall_slot);
  assign last_edge = (6'(first_edge_held) + 6'd7 > arm_end) ? 6'(first_edge_held) + 6'd7 : arm_end;

  // word of the bank that holds word_index, bank 0 holding word 0
  always_comb begin
    for (int i = 0; i < DQ_BITS; i++) begin
      bank_word[8*i +: 8] = banks[32*i + 8*int'(word_index[1:0]) +: 8];
    end
  end

  // read
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      read_state <= READ_IDLE;
      read_cycle <= '0;
      rise_slot <= '0;
      fall_slot <= '0;
      first_edge_held <= '0;
      cmd_rd <= 1'b0;
      arm_word <= '0;
      arm_half <= 1'b0;
      odt_en <= 1'b0;
      read_word <= '0;
      read_word_valid <= 1'b0;
      burst <= '0;
      read_done <= 1'b0;
    end else begin
      read_word_valid <= 1'b0;
      read_done <= 1'b0;
      case (read_state)
        READ_IDLE: begin
          if (read_start && !write_busy) begin
            cmd_rd <= 1'b1;
            rise_slot <= arm_slot(arm_rise, bin);
            fall_slot <= arm_slot(arm_fall, bin);
            arm_word <= arm_bits(6'd0, arm_slot(arm_rise, bin), arm_slot(arm_fall, bin));
            arm_half <= bin && arm_rise[0];
            first_edge_held <= first_edge;
            read_state <= READ_COMMAND;
          end
        end
        READ_COMMAND: begin
          // this edge samples cmd_rd high, cycle 0 of the read
          cmd_rd <= 1'b0;
          read_cycle <= '0;
          arm_word <= arm_bits(6'd1, rise_slot, fall_slot);
          odt_en <= 1'b1;
          read_state <= READ_RUN;
        end
        default: begin
          read_cycle <= next_cycle;
          arm_word <= arm_bits(next_cycle + 6'd1, rise_slot, fall_slot);
          if (next_cycle >= 6'(first_edge_held) && next_cycle <= 6'(first_edge_held) + 6'd7) begin
            read_word <= bank_word;
            read_word_valid <= 1'b1;
            for (int i = 0; i < DQ_BITS; i++) begin
              burst[64*i + 8*int'(word_index) +: 8] <= bank_word[8*i +: 8];
            end
          end
          // an aborted read ends two words after its arm words, once arm_ser has let the arm fall and
          // the burst has passed the pad, its last banks unread
          if (next_cycle >= last_edge || (read_abort && next_cycle >= arm_end + 6'd2)) begin
            arm_word <= '0;
            arm_half <= 1'b0;
            odt_en <= 1'b0;
            read_done <= 1'b1;
            read_state <= READ_IDLE;
          end
        end
      endcase
    end
  end

  assign read_busy = read_state != READ_IDLE;

  // write
  logic [3:0] write_count;
  logic [8*DQ_BITS-1:0] write_held;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      write_count <= '0;
      write_held <= '0;
      cmd_wr <= 1'b0;
      tx_word <= '0;
      wen <= 1'b0;
      oe <= 1'b0;
    end else begin
      write_held <= write_word;
      cmd_wr <= 1'b0;
      if (write_count == 4'd0) begin
        tx_word <= '0;
        wen <= 1'b0;
        oe <= 1'b0;
        if (write_start && read_state == READ_IDLE && !read_start) begin
          cmd_wr <= 1'b1;
          write_count <= 4'd1;
        end
      end else begin
        // edges 1 to 8 after the command load the words, edge 9 ends the postamble
        write_count <= (write_count == 4'd10) ? 4'd0 : write_count + 4'd1;
        tx_word <= (write_count <= 4'd8) ? write_held : '0;
        wen <= write_count <= 4'd8;
        oe <= write_count <= 4'd9;
      end
    end
  end

  assign write_busy = write_count != 4'd0;

endmodule
