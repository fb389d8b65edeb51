* Buffer stand-in
.subckt vcobuf inp inn clk_div clk_out vdd vss
bdiv clk_div vss v=0.9*(1+tanh(20*(v(inp)-v(inn))))
bout clk_out vss v=0.9*(1+tanh(20*(v(inp)-v(inn))))
.ends vcobuf
