* ==============================================================================
* filter_b.spice    ideal second-order loop filter with preset switches
* ==============================================================================

.subckt filter_b vss vctrl vc1 vpre preset r=9.3k c1=53p c2=3.5p
rz vctrl vc1 {r}
cz vc1 vss {c1}
cp vctrl vss {c2}
s1 vctrl vpre preset vss swpre
s2 vc1 vpre preset vss swpre
.model swpre sw vt=0.9 vh=0.1 ron=100 roff=1e12
.ends filter_b
