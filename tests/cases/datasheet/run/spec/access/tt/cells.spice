* the drawn column with one extracted wire
.subckt outread_column RBL VDD VSS
C0 RBL VSS 15.2f
.ends outread_column
