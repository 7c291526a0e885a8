* =============================================================================
* kls_core.sp    array, bitline precharge and replica column
* =============================================================================

.include kls_bitcell.sp
.include kls_array.sp
.include kls_precharge.sp
.include kls_replica.sp

.subckt kls_core clk
+ rwl_b0 rwl_b1 rwl_b2 rwl_b3 rwl_b4 rwl_b5 rwl_b6 rwl_b7
+ rwl_b8 rwl_b9 rwl_b10 rwl_b11 rwl_b12 rwl_b13 rwl_b14 rwl_b15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwlr_b wwlr
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ ref trip wrep vdd vss

xarray
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl_b0 rwl_b1 rwl_b2 rwl_b3 rwl_b4 rwl_b5 rwl_b6 rwl_b7
+ rwl_b8 rwl_b9 rwl_b10 rwl_b11 rwl_b12 rwl_b13 rwl_b14 rwl_b15
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ vss kls_array

xprecharge clk
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ ref rblt vdd vss kls_precharge

xreplica rwlr_b wwlr ref rblt trip wrep vdd vss kls_replica

.ends kls_core
