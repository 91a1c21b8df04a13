* Long-sleep charge on the CMFB refresh capacitors
.ic v(xstage.xamp.refp)=0 v(xstage.xamp.ctlp)=0 v(xstage.xamp.refn)=0 v(xstage.xamp.ctln)=0
