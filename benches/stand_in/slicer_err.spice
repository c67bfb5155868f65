* ------------------------------------------------------------------
* slicer_err.spice  behavioural stand-in of the error slicer
* ------------------------------------------------------------------
.subckt slicer_err inp inn vthp vthn clk q vdd vss
bd d vss v = v(inp) - v(inn) > v(vthp) - v(vthn) ? v(vdd, vss) : 0
* master tracks while clk is low, slave while clk is high
s1 d m vss clk swlow
cm m vss 5f
s2 m s clk vss swhigh
cs s vss 5f
bq qi vss v = v(s, vss) > 0.5*v(vdd, vss) ? v(vdd, vss) : 0
rq qi q 2k
cq q vss 20f
.model swlow sw vt=-0.9 vh=0.01 ron=200 roff=1e12
.model swhigh sw vt=0.9 vh=0.01 ron=200 roff=1e12
.ends slicer_err
