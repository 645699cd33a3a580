* nodeset: first guesses for the whole IP's operating point, included by the harness.
* The IP has more than one DC solution: the charge loop railed (amp_out and `in` at
* 0.01 V or at 0.53-0.61 V), the master bias off, and filter nodes that the pseudo-
* transient fallback leaves unsettled behind their R_f (vcm on its 5-15 Gohm chain, the
* tail bias vbtf behind 28 Mohm).  On the extracted core Newton fails from a cold start at
* ss_cold and gmin and source stepping fail after it; the fallback then lands on one of
* these states (doc/failures.md F29).  A nodeset holds these nodes at their guesses for the
* first iterations only, then lets them go: the point found is the circuit's own.
* Values: a converged .op at tt (code 16, reset closed, extracted core), rounded; they are
* guesses at every corner.  The tail-bias nodes are written with the extracted core's names
* (xamp_vbt) and the schematic's (xamp.vbt); ngspice warns on the one that the netlist in
* use does not have and ignores it.
* the charge loop at its balance: amp_out = in = vcm
.nodeset v(in)=0.28 v(amp_out)=0.28 v(xdut.vcm)=0.28
* vcm's filter chain at its tap vcmr (no DC current through R_f), its gate bias gpr
.nodeset v(xdut.xbias.xcore.vcmr)=0.28 v(xdut.xbias.xcore.gpr)=0.56
.nodeset v(xdut.xbias.xcore.rf1)=0.28 v(xdut.xbias.xcore.rf2)=0.28 v(xdut.xbias.xcore.rf3)=0.28
.nodeset v(xdut.xbias.xcore.rf4)=0.28 v(xdut.xbias.xcore.rf5)=0.28 v(xdut.xbias.xcore.rf6)=0.28
.nodeset v(xdut.xbias.xcore.rf7)=0.28 v(xdut.xbias.xcore.rf8)=0.28 v(xdut.xbias.xcore.rf9)=0.28
.nodeset v(xdut.xbias.xcore.rf10)=0.28 v(xdut.xbias.xcore.rf11)=0.28
* csa_amp's tail bias and its filtered copy (equal at DC), and the tail
.nodeset v(xdut.xcore.xamp_vbt)=0.72 v(xdut.xcore.xamp_vbtf)=0.72 v(xdut.xcore.xamp_tail)=1.27
.nodeset v(xdut.xcore.xamp.vbt)=0.72 v(xdut.xcore.xamp.vbtf)=0.72 v(xdut.xcore.xamp.tail)=1.27
