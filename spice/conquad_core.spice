* ==============================================================================
* conquad_core.spice : triode quad, followers, sinks and dummies
* ==============================================================================
* SP takes MT1 (XP, D1) and MT2 (XN, D2), SN takes MT3 (XN, D3) and MT4 (XP, D4).
* D1 and D3 follow YP, D2 and D4 follow YN, so I(SP) - I(SN) = K*A*x*y.

.subckt conquad_core XP XN YP YN SP SN VBN VSS

* triode quad
* W/L 0.185 sets K for the 300 mV full scale at typ through Rf
* 540 um2 halves the x pin capacitance of a 980 um2 device at a small offset cost
* each drawn as two 5u fingers on opposite sides of the column centre (ng=2)
XMT1 D1 XP VSS VSS sg13_lv_nmos w=10u l=54u ng=2                 $ W/L 0.185 sets K, 540 um2
XMT2 D2 XN VSS VSS sg13_lv_nmos w=10u l=54u ng=2                 $ W/L 0.185 sets K, 540 um2
XMT3 D3 XN VSS VSS sg13_lv_nmos w=10u l=54u ng=2                 $ W/L 0.185 sets K, 540 um2
XMT4 D4 XP VSS VSS sg13_lv_nmos w=10u l=54u ng=2                 $ W/L 0.185 sets K, 540 um2

* followers
* W/L 3.3 puts D near 0.28 V at typ, 1080 um2 for offset and feedthrough
XMF1 SP YP D1 VSS sg13_lv_nmos w=60u l=18u ng=6                  $ W/L 3.3 sets D near 0.28 V, 1080 um2
XMF2 SP YN D2 VSS sg13_lv_nmos w=60u l=18u ng=6                  $ W/L 3.3 sets D near 0.28 V, 1080 um2
XMF3 SN YP D3 VSS sg13_lv_nmos w=60u l=18u ng=6                  $ W/L 3.3 sets D near 0.28 V, 1080 um2
XMF4 SN YN D4 VSS sg13_lv_nmos w=60u l=18u ng=6                  $ W/L 3.3 sets D near 0.28 V, 1080 um2

* sinks
* 1.25 uA each near moderate inversion, which lowers their gm, noise and offset
* gain against a weak-inversion sink of the same area
XMS1 D1 VBN VSS VSS sg13_lv_nmos w=40u l=40u ng=4                $ W/L 1 at 1.25 uA, 1600 um2
XMS2 D2 VBN VSS VSS sg13_lv_nmos w=40u l=40u ng=4                $ W/L 1 at 1.25 uA, 1600 um2
XMS3 D3 VBN VSS VSS sg13_lv_nmos w=40u l=40u ng=4                $ W/L 1 at 1.25 uA, 1600 um2
XMS4 D4 VBN VSS VSS sg13_lv_nmos w=40u l=40u ng=4                $ W/L 1 at 1.25 uA, 1600 um2

* dummies
* one at each end of the triode, follower and sink columns, each the shape of
* its column's unit
XMDT1 VSS VSS VSS VSS sg13_lv_nmos w=5u l=54u ng=1               $ triode column end
XMDT2 VSS VSS VSS VSS sg13_lv_nmos w=5u l=54u ng=1               $ triode column end
XMDF1 VSS VSS VSS VSS sg13_lv_nmos w=30u l=18u ng=3              $ follower column end
XMDF2 VSS VSS VSS VSS sg13_lv_nmos w=30u l=18u ng=3              $ follower column end
XMDS1 VSS VSS VSS VSS sg13_lv_nmos w=10u l=40u ng=1              $ sink column end
XMDS2 VSS VSS VSS VSS sg13_lv_nmos w=10u l=40u ng=1              $ sink column end

.ends conquad_core
