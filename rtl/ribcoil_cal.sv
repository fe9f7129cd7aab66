module ribcoil_cal (
    input  logic        clk,
    input  logic        en,
    input  logic        cmp,
    input  logic        man,
    input  logic [3:0]  code_in,
    input  logic [2:0]  trim,
    output logic [14:0] therm,
    output logic [3:0]  code,
    output logic        det_rst,
    output logic        cmp_clk,
    output logic        done,
    output logic        low
);

    localparam logic [2:0] LAST_SETTLE = 3'd3;
    localparam logic [2:0] STROBE = 3'd6;

    typedef enum logic [1:0] {
        IDLE,
        SEARCH,
        APPLY,
        FINISHED
    } state_t;

    function automatic logic [14:0] thermometer(input logic [3:0] count);
        for (int i = 0; i < 15; i++)
            thermometer[i] = count > 4'(i);
    endfunction

    // enable synchroniser
    logic en_meta;
    logic run;

    always_ff @(posedge clk or negedge en)
        if (!en)
            {run, en_meta} <= 2'b00;
        else
            {run, en_meta} <= {en_meta, 1'b1};

    // sequencer and successive approximation
    state_t     state, state_next;
    logic [2:0] phase, phase_next;
    logic [3:0] trial_bit, trial_bit_next;
    logic [3:0] code_next;
    logic       released, released_next;
    logic       strobe_next;
    logic [3:0] kept;

    // cmp comes from the comparator's SR latch, strobed by cmp_clk one clock earlier, so
    // it has settled by the edge that ends the strobe and needs no synchroniser.
    assign kept = cmp ? code : code & ~trial_bit;

    always_comb begin
        state_next = state;
        phase_next = phase;
        trial_bit_next = trial_bit;
        code_next = code;

        case (state)
            IDLE: begin
                state_next = SEARCH;
                phase_next = '0;
                trial_bit_next = 4'b1000;
                code_next = 4'b1000;
            end
            SEARCH:
                if (phase != STROBE) begin
                    phase_next = phase + 3'd1;
                end else if (trial_bit == 4'b0001) begin
                    state_next = APPLY;
                    trial_bit_next = '0;
                    code_next = kept;
                end else begin
                    phase_next = '0;
                    trial_bit_next = trial_bit >> 1;
                    code_next = kept | (trial_bit >> 1);
                end
            APPLY:
                state_next = FINISHED;
            default: ;
        endcase

        released_next = state_next == SEARCH && phase_next > LAST_SETTLE;
        strobe_next = state_next == SEARCH && phase_next == STROBE;
    end

    always_ff @(posedge clk or negedge run)
        if (!run) begin
            state <= IDLE;
            phase <= '0;
            trial_bit <= '0;
            code <= '0;
            therm <= '0;
            released <= 1'b0;
            cmp_clk <= 1'b0;
            done <= 1'b0;
        end else begin
            state <= state_next;
            phase <= phase_next;
            trial_bit <= trial_bit_next;
            code <= code_next;
            therm <= thermometer(code_next);
            released <= released_next;
            cmp_clk <= strobe_next;
            done <= state_next == FINISHED;
        end

    // det_rst is held as its inverse so that every register clears to zero. Verilator
    // starts from zero before en has any edge, and that must already be the reset state.
    assign det_rst = ~released;

    assign low = 1'b0;

endmodule
