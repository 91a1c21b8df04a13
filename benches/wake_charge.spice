* Long-sleep charge on the CMFB refresh capacitors
.ic v(xbench.xstage.xamp.refp)=0 v(xbench.xstage.xamp.ctlp)=0 v(xbench.xstage.xamp.refn)=0 v(xbench.xstage.xamp.ctln)=0
