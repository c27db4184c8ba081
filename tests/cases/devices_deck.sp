* two hv MOS and an npn13G2 one level down
.subckt pair a b c vss
xn a b c vss sg13_hv_nmos w=1u l=1u
xp c b a a sg13_hv_pmos w=1u l=1u
xq c c vss vss npn13G2 Nx=1
.ends
xtop vdd in out 0 pair
.end
