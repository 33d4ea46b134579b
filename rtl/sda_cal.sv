module sda_cal (
  input  logic        clk,
  input  logic        en,
  input  logic        cmp,
  output logic        bias_en,
  output logic        clk_cmp,
  output logic        swap,
  output logic [30:0] therm,
  output logic [3:0]  bin,
  output logic        half,
  output logic        done
);

  localparam int WAIT_CYCLES = 32;
  localparam int SETTLE_CYCLES = 3;
  localparam int COMPARISONS = 7;
  // one cycle loads the centre and three settle the amplifier on it before done
  localparam int FINAL_CYCLES = 4;
  localparam int BIT_CYCLES = SETTLE_CYCLES + COMPARISONS;
  localparam logic [8:0] MID_CODE = 9'd256;

  typedef enum logic [1:0] {
    WAIT,
    SEARCH,
    FINAL,
    STOPPED
  } phase_type;

  logic [1:0] sync;
  logic       enable;
  logic       stop;
  logic       sequencer_clk;
  logic       compare;
  logic       compare_gate;

  phase_type  phase;
  logic [4:0] step;
  logic [8:0] trial;
  logic [2:0] ones;
  logic [8:0] code;
  logic [8:0] first_code;

  logic       majority;
  logic       keep;
  logic [8:0] resolved;
  logic [9:0] sum;

  // enable synchroniser
  always_ff @(posedge clk or negedge en)
    if (!en) sync <= 2'b00;
    else sync <= {sync[0], 1'b1};

  assign enable = sync[1];
  assign bias_en = enable;

  // sequencer clock gate
  always_latch
    if (!clk) stop = done;

  assign sequencer_clk = clk & ~stop;

  // comparator clock gate
  // the latch is open while clk is high, so clk_cmp can only rise at the falling edge of clk
  always_latch
    if (!enable) compare_gate = 1'b0;
    else if (clk) compare_gate = compare;

  assign clk_cmp = ~clk & compare_gate;

  // decision
  assign majority = ({1'b0, ones} + {3'b000, cmp}) >= 4'd4;
  assign keep = swap ? majority : ~majority;
  assign resolved = keep ? code : code & ~trial;
  // both searches round down, so the centre of the two codes is half a step above their mean;
  // the sum's least significant bit goes to the half-step cell
  assign sum = {1'b0, first_code} + {1'b0, code} + 10'd1;
  assign compare = (phase == SEARCH) && (step >= 5'(SETTLE_CYCLES));

  // sequencer
  always_ff @(posedge sequencer_clk or negedge enable)
    if (!enable) begin
      phase <= WAIT;
      step <= '0;
      trial <= MID_CODE;
      ones <= '0;
      code <= MID_CODE;
      first_code <= '0;
      half <= 1'b0;
      swap <= 1'b0;
      done <= 1'b0;
    end else begin
      case (phase)
        WAIT:
          if (step == 5'(WAIT_CYCLES - 1)) begin
            phase <= SEARCH;
            step <= '0;
          end else begin
            step <= step + 5'd1;
          end

        SEARCH:
          if (step == 5'(BIT_CYCLES - 1)) begin
            step <= '0;
            ones <= '0;
            if (!trial[0]) begin
              trial <= trial >> 1;
              code <= resolved | (trial >> 1);
            end else if (!swap) begin
              first_code <= resolved;
              trial <= MID_CODE;
              code <= MID_CODE;
              swap <= 1'b1;
            end else begin
              code <= resolved;
              swap <= 1'b0;
              phase <= FINAL;
            end
          end else begin
            step <= step + 5'd1;
            if (compare) ones <= ones + {2'b00, cmp};
          end

        FINAL: begin
          step <= step + 5'd1;
          if (step == '0) {code, half} <= sum;
          if (step == 5'(FINAL_CYCLES - 1)) begin
            phase <= STOPPED;
            done <= 1'b1;
          end
        end

        default: ;
      endcase
    end

  // dac decoder
  for (genvar i = 0; i < 31; i++) begin : decoder
    assign therm[i] = code[8:4] > 5'(i);
  end

  assign bin = code[3:0];

endmodule
