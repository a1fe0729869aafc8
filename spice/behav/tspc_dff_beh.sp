* tspc_dff_beh / tspc_dffr_beh: behavioural rising-edge flops (bench aid): a
* master that follows d while clk is low and a slave that follows the master
* while clk is high; pre (clr) forces q high (low).
.subckt tspc_dff d clk pre q vdd vss
Cm m vss 1
Rm m vss 1e15
Bm vss m I = v(clk,vss) < v(vdd,vss)/2 ? (v(d,vss) - v(m,vss))/20p : 0
Cq q vss 1
Rq q vss 1e15
Bq vss q I = v(pre,vss) > v(vdd,vss)/2 ? (v(vdd,vss) - v(q,vss))/20p : (v(clk,vss) > v(vdd,vss)/2 ? (v(m,vss) - v(q,vss))/20p : 0)
.ends tspc_dff
.subckt tspc_dffr d clk clr q vdd vss
Cm m vss 1
Rm m vss 1e15
Bm vss m I = v(clk,vss) < v(vdd,vss)/2 ? (v(d,vss) - v(m,vss))/20p : 0
Cq q vss 1
Rq q vss 1e15
Bq vss q I = v(clr,vss) > v(vdd,vss)/2 ? (0 - v(q,vss))/20p : (v(clk,vss) > v(vdd,vss)/2 ? (v(m,vss) - v(q,vss))/20p : 0)
.ends tspc_dffr
