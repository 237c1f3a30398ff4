// Host register block of the deskew controller.
`timescale 1ps/1ps

module dll_regs (
    input  logic        clk,
    input  logic        rst_n,         // raw pin reset
    input  logic        rst_sync_n,

    // HOST PORT
    input  logic [2:0]  addr,
    input  logic [7:0]  wdata,
    input  logic        write,
    output logic [7:0]  rdata,

    // STATUS
    input  logic        lock,
    input  logic        lost,
    input  logic        cal_error,
    input  logic        busy,          // hand-off in progress
    input  logic [2:0]  state,
    input  logic [5:0]  coarse,
    input  logic [4:0]  fine,
    input  logic [7:0]  reading1,
    input  logic [7:0]  reading2,

    // CONTROL
    output logic        enable,
    output logic        restart,
    output logic        hold,
    output logic        force_codes,
    output logic        k_correct,
    output logic [5:0]  force_coarse,
    output logic [4:0]  force_fine,
    output logic [3:0]  update_interval,
    output logic [3:0]  loss_count,
    output logic [4:0]  k_up,
    output logic [4:0]  k_down,
    output logic [4:0]  tdc_turn,
    output logic signed [2:0] tdc_offset,
    output logic [5:0]  min_start
);

    // ADDRESS MAP
    localparam logic [2:0] A_CTRL   = 3'd0;
    localparam logic [2:0] A_STATUS = 3'd1;
    localparam logic [2:0] A_COARSE = 3'd2;
    localparam logic [2:0] A_FINE   = 3'd3;
    localparam logic [2:0] A_UPDATE = 3'd4;
    localparam logic [2:0] A_KRATIO = 3'd5;
    localparam logic [2:0] A_TDC    = 3'd6;
    localparam logic [2:0] A_TDCCFG = 3'd7;

    // A decision needs a detector sample taken after the last code change reached fb.
    localparam logic [3:0] U_MIN = 4'd3;

    logic       page;
    logic [4:0] fine_written;
    logic [3:0] interval_written;

    assign interval_written = (wdata[3:0] < U_MIN) ? U_MIN : wdata[3:0];

    // WRITES
    // These flops take the raw reset so that a write in the first cycles after release is kept.
    // Each holds its value unless written, so the asynchronous release can't upset it.
    // Their clock runs on a write and through the synchronised reset, whose release can't upset the
    // gate's latch, so a reset held from power-up is taken in simulation as well.
    logic write_clk;

    dll_clock_gate write_gate (.clk(clk), .enable(write || !rst_sync_n), .gated_clk(write_clk));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) restart <= 1'b0;
        else        restart <= write && addr == A_CTRL && wdata[1];
    end

    always_ff @(posedge write_clk or negedge rst_n) begin
        if (!rst_n) begin
            enable          <= 1'b1;
            hold            <= 1'b0;
            force_codes     <= 1'b0;
            page            <= 1'b0;
            k_correct       <= 1'b1;                        // no one K serves 10.1 to 11.2 fine steps a coarse step
            force_coarse    <= 6'd0;
            fine_written    <= 5'd0;
            update_interval <= 4'd3;
            loss_count      <= 4'd8;
            k_up            <= 5'd11;
            k_down          <= 5'd11;
            tdc_turn        <= 5'd17;
            tdc_offset      <= 3'sd3;                       // fitted by the tdc bench at every corner
            min_start       <= 6'd12;
        end else begin
            if (write) begin
                case (addr)
                    A_CTRL: begin
                        enable      <= wdata[0];
                        hold        <= wdata[2];
                        force_codes <= wdata[3];
                        page        <= wdata[4];
                        k_correct   <= wdata[5];
                    end
                    A_COARSE: force_coarse <= wdata[5:0];
                    A_FINE:   fine_written <= wdata[4:0];
                    A_UPDATE: begin
                        loss_count      <= wdata[7:4];
                        update_interval <= interval_written;
                    end
                    A_KRATIO: begin
                        if (page) k_down <= wdata[4:0];
                        else      k_up   <= wdata[4:0];
                    end
                    A_TDCCFG: begin
                        if (page) min_start <= wdata[5:0];
                        else      {tdc_offset, tdc_turn} <= wdata;
                    end
                    default: ;
                endcase
            end
        end
    end

    assign force_fine = (fine_written > 5'd16) ? 5'd16 : fine_written;

    // READS
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            rdata <= 8'd0;
        end else begin
            case (addr)
                A_CTRL:   rdata <= {2'd0, k_correct, page, force_codes, hold, restart, enable};
                A_STATUS: rdata <= {1'b0, state, busy, cal_error, lost, lock};
                A_COARSE: rdata <= {2'd0, coarse};
                A_FINE:   rdata <= {3'd0, fine};
                A_UPDATE: rdata <= {loss_count, update_interval};
                A_KRATIO: rdata <= {3'd0, page ? k_down : k_up};
                A_TDC:    rdata <= page ? reading2 : reading1;
                A_TDCCFG: rdata <= page ? {2'd0, min_start} : {tdc_offset, tdc_turn};
            endcase
        end
    end

endmodule
