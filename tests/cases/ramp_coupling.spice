* one tap cell, ramp coupling with unequal p and n sides
.subckt one xa_rp xa_rn vss
C0 xa_rp xa_yn 0.2f
C1 xa_rp xa_xn 0.1f
C2 xa_rp xa_vp 0.4f
C3 xa_rp xa_yp 0.05f
C4 xa_rn xa_yp 0.7f
C5 xa_xp xa_rn 0.3f
C6 xa_rn xa_vn 0.6f
C7 xa_rn xa_rp 0.5f
C8 xa_rp vss 1.0f
C9 xa_rn 0 1.0f
C10 xa_yn xa_rp 0.05f
C11 xa_rp xa_vn 0.2f
.ends one
