* the column as its schematic, with no wire load
.subckt outread_column RBL VDD VSS
X0 RBL VDD VSS outread_rx
.ends outread_column
