* photodiode bench model: photocurrent, dark current and its 30 fF junction
.subckt photodiode PD VSS iph=0 idark=2f
IPH PD VSS {iph}
IDARK PD VSS {idark}
CJ PD VSS 30f
.ends photodiode
