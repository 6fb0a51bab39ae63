c2rn_1 settled Y with RN low and both inputs high
* ======================================================================
* settled.sp    operating point of c2rn_1 held in reset
* ======================================================================

vsup  vpwr 0 {vdd}

* Y is started high, as the bench's start with both inputs high is,
* because a reset too weak to win leaves a second solution there.
XDUT  vpwr vpwr 0 y vpwr 0 c2rn_1
.nodeset v(y)={vdd} v(xdut.x)=0

.control
set noaskquit
set num_threads=1
op
let settled_pct = 100 * v(y) / v(vpwr)
echo "settled_pct = $&settled_pct"
quit 0
.endc

.end
