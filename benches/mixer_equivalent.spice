* Mixer LTI equivalent seen by one TIA, for bench use
* A differential source of heq times the RF source EMF behind req on each
* baseband node, closed onto the nodes by a bench switch. Its common mode
* follows the nodes, so it carries no DC current.

.subckt mixer_equivalent tone bbp bbn on req=150 heq=0.5
bsrcp srcp 0 v=(v(bbp)+v(bbn))/2 + heq*v(tone)/2
bsrcn srcn 0 v=(v(bbp)+v(bbn))/2 - heq*v(tone)/2
rsrcp srcp swp {req}
rsrcn srcn swn {req}
sswp swp bbp on 0 equivalent_switch
sswn swn bbn on 0 equivalent_switch
.model equivalent_switch sw vt=0.5 vh=0.1 ron=1m roff=1e12
.ends mixer_equivalent
