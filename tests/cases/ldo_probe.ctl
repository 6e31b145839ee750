* -- Tian / Middlebrook double injection at the break a -> b --------------------
* run 1, voltage injection: Tv = -v(a)/v(b)
op
let vop = v(b)
echo "@r vop=$&vop"
ac dec {PTS} {FSTART} {FSTOP}
let tv = -v(a)/v(b)
set pv = $curplot
* run 2, current injection into b: Ti = i(Vi)/(1 - i(Vi))
alter @Vi[acmag] = 0
alter @Ii[acmag] = 1
ac dec {PTS} {FSTART} {FSTOP}
let iv = i(Vi)
let ti = iv/(1 - iv)
let tvv = {$pv}.tv
* Middlebrook: 1/(1+T) = 1/(1+Tv) + 1/(1+Ti)
let t = (tvv*ti - 1)/(tvv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
wrdata {WORK}/{TAG}_lg tdb tph
let dc0 = tdb[0]
echo "@r dc_db=$&dc0"
