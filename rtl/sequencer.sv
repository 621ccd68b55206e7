// ---------------------------------------------------------------------------
// sequencer.sv   divider phases and burst launch
// ---------------------------------------------------------------------------

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       trig,
    input  logic [9:0] tune,
    output logic [9:0] pu_n,
    output logic [9:0] pd,
    output logic       rchg_n,
    output logic       share,
    output logic       share_n,
    output logic       fire,
    output logic       bias_en,
    output logic       ready
);

    // IDLE cycles after RELEASE before the next trigger is taken, so that
    // triggers are accepted 10 cycles apart and every plate is recharged
    localparam logic [1:0] HOLDOFF = 2'd3;

    typedef enum logic [2:0] {
        IDLE    = 3'd0,
        BREAK   = 3'd1,
        SHARE   = 3'd2,
        ISOLATE = 3'd3,
        FIRE    = 3'd4,
        RELEASE = 3'd5
    } phase_t;

    // reset synchroniser
    logic [1:0] rst_sync;
    logic       rst_i_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};

    assign rst_i_n = rst_sync[1];

    // input synchronisers
    logic [1:0] en_sync;
    logic [2:0] trig_sync;

    always_ff @(posedge clk or negedge rst_i_n)
        if (!rst_i_n) begin
            en_sync   <= 2'b00;
            trig_sync <= 3'b000;
        end else begin
            en_sync   <= {en_sync[0], en};
            trig_sync <= {trig_sync[1:0], trig};
        end

    // The raw pin takes the block to standby at once, because clk may stop
    // together with en; waking still waits for the synchroniser.
    logic awake;
    assign awake = en & en_sync[1];

    logic trig_rise;
    assign trig_rise = trig_sync[1] & ~trig_sync[2];

    // phase state machine
    phase_t     phase, phase_next;
    logic [1:0] count, count_next;

    always_comb begin
        phase_next = phase;
        count_next = count;
        case (phase)
            IDLE: begin
                if (count != HOLDOFF) count_next = count + 2'd1;
                if (trig_rise && count == HOLDOFF) begin
                    phase_next = BREAK;
                    count_next = 2'd0;
                end
            end
            BREAK:   phase_next = SHARE;
            SHARE: begin
                count_next = count + 2'd1;
                if (count == 2'd1) begin
                    phase_next = ISOLATE;
                    count_next = 2'd0;
                end
            end
            ISOLATE: phase_next = FIRE;
            FIRE: begin
                count_next = count + 2'd1;
                if (count == 2'd1) begin
                    phase_next = RELEASE;
                    count_next = 2'd0;
                end
            end
            RELEASE: begin
                phase_next = IDLE;
                count_next = 2'd0;
            end
            default: begin
                phase_next = IDLE;
                count_next = 2'd0;
            end
        endcase
        if (!en_sync[1]) begin
            phase_next = IDLE;
            count_next = 2'd0;
        end
    end

    always_ff @(posedge clk or negedge rst_i_n)
        if (!rst_i_n) begin
            phase <= IDLE;
            count <= 2'd0;
        end else begin
            phase <= phase_next;
            count <= count_next;
        end

    // registered phase flags; each line below changes with one flop only,
    // so no decoding glitch reaches an isolated reservoir
    logic idle_q, share_q, fire_q, ready_q;

    always_ff @(posedge clk or negedge rst_i_n)
        if (!rst_i_n) begin
            idle_q  <= 1'b0;
            share_q <= 1'b0;
            fire_q  <= 1'b0;
            ready_q <= 1'b0;
        end else begin
            idle_q  <= (phase_next == IDLE);
            share_q <= (phase_next == SHARE);
            fire_q  <= (phase_next == FIRE);
            ready_q <= (phase_next == IDLE) && (count_next == HOLDOFF) && en_sync[1];
        end

    // Standby grounds every reservoir through its plates: share and the
    // pull-downs on, pull-ups and recharge off, so no unit input floats.
    logic idle;
    assign idle    = awake & idle_q;
    assign pu_n    = ~(tune & {10{idle}});
    assign pd      = awake ? (~tune & {10{idle_q}}) : 10'h3ff;
    assign rchg_n  = ~idle;
    assign share   = ~awake | share_q;
    assign share_n = ~share;
    assign fire    = awake & fire_q;
    assign bias_en = awake;
    assign ready   = awake & ready_q;

endmodule
