// etfuse_ctrl's pins as testbench signals

logic       rst_n;
logic       q;
logic       pd;
logic       trim_ovr;
logic [4:0] trim_in;
logic [1:0] margin;

wire  [8:0] sel;
wire  [4:0] code;
wire        round;
wire        cmp_en;
wire        eq;
wire        pd_a;
wire  [1:0] imode;
wire        valid;
wire        cal_err;
wire  [7:0] data;
