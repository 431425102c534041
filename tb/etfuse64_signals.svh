// etfuse64_ctrl's pins as testbench signals

logic       rst_n;
logic       q;
logic       pd;
logic       trim_ovr;
logic [4:0] trim_in;
logic       prog_en;
logic       prog_go;
logic [5:0] addr;
logic [1:0] margin;

wire  [7:0]  wlr;
wire  [7:0]  wlp;
wire  [7:0]  col_prog;
wire  [10:0] csel;
wire  [4:0]  code;
wire         round;
wire         cmp_en;
wire         eq;
wire         pd_a;
wire  [1:0]  imode;
wire         valid;
wire         cal_err;
wire         prog_done;
wire         prog_ok;
wire  [63:0] data;
