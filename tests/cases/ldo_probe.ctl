* -- Tian / Middlebrook double injection at the break {A} -> {B} (source {V}, {I}) ---
* run 1, voltage injection: Tv = -v(a)/v(b)
alter @{V}[acmag] = 1
alter @{I}[acmag] = 0
ac dec {PTS} {FSTART} {FSTOP}
let tv = -v({A})/v({B})
set pv = $curplot
* run 2, current injection into b: Ti = i(Vi)/(1 - i(Vi))
alter @{V}[acmag] = 0
alter @{I}[acmag] = 1
ac dec {PTS} {FSTART} {FSTOP}
let iv = i({V})
let ti = iv/(1 - iv)
let tvv = {$pv}.tv
* Middlebrook: 1/(1+T) = 1/(1+Tv) + 1/(1+Ti)
let t = (tvv*ti - 1)/(tvv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
wrdata {WORK}/{TAG}_lg tdb tph
let dc0 = tdb[0]
echo "@r probe={TAG} dc_db=$&dc0"
alter @{I}[acmag] = 0
