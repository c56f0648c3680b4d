* garbled filter body: xg1l reads n1p against nln, not one differential pair

.subckt filter_body vdd vss inp inn outp outn vcm

xt1      vdd vss n1n n1p n1p n1n s1p s1n vcm ntail ota k=1
xg1l     vdd vss n1p nln nlp nln slp sln vcm ntail ota k=0.66

xc1a     n1p n1n cap_cmim w=22.75u l=22.75u
.ends filter_body
