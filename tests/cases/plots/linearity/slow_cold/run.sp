linearity case
.param vb=0.3
.param t1=1300n t2=1602.5n t3=1907.5n
