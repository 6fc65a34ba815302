* Mixer LTI equivalent seen by one TIA, for bench use
* It closes onto a baseband pair of the real core, whose own Csh stays in place,
* so it adds only the rest of the extracted admittance. A floating Norton source
* and floating elements keep the common mode free, with no DC current.

* Defaults from benches/extract_equivalent.sp at tt (rsw = 14.2 ohm):
* gn = |heq/zeq|, req and ceq from 1/zeq a node. csh is the kit's MIM Csh.
.subckt mixer_equivalent tone bbp bbn on gn=3.455m req=130.9 ceq=8.13p csh=9.09p

* Norton current and the part of ceq beyond Csh, which is negative. The extra
* capacitance is sensed on the core side and gated with the switch, because a
* negative capacitor left on the open internal nodes would be unstable.
bnorton swn swp i=gn*v(tone) - (ceq - csh)/2*ddt(v(bbp) - v(bbn))*(v(on) > 0.5 ? 1 : 0)
rnorton swp swn {2*req}

sswp swp bbp on 0 equivalent_switch
sswn swn bbn on 0 equivalent_switch
.model equivalent_switch sw vt=0.5 vh=0.1 ron=1m roff=1e12
.ends mixer_equivalent
