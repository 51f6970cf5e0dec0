* StrongARM comparator on V2
.subckt comparator v2 vtarget clk out vss

* current-limited tail
Xtail tail clk vss vss sg13_lv_nmos w=0.15u l=20u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ slow tail keeps kickback through 1 kOhm near 0.2 mV

* input pair
Xinp p v2 tail vss sg13_lv_nmos w=16u l=6u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u  $ 96 um2, pair sigma 0.56 mV
Xinn q vtarget tail vss sg13_lv_nmos w=16u l=6u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u  $ 96 um2, pair sigma 0.56 mV

* cross-coupled latch
Xln xn xp p vss sg13_lv_nmos w=64u l=2u ng=1 ad=21.76p as=21.76p pd=128.7u ps=128.7u  $ referred to the input at 0.75, so matched like the pair
Xlp xp xn q vss sg13_lv_nmos w=64u l=2u ng=1 ad=21.76p as=21.76p pd=128.7u ps=128.7u  $ referred to the input at 0.75, so matched like the pair
Xun xn xp v2 v2 sg13_lv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ long L for matching
Xup xp xn v2 v2 sg13_lv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ long L for matching

* precharge to v2
Xrxn xn clk v2 v2 sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ resets in well under 1 us
Xrxp xp clk v2 v2 sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ resets in well under 1 us
Xrp p clk v2 v2 sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ clears memory on the pair drains
Xrq q clk v2 v2 sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ clears memory on the pair drains

* skewed buffers
* Trip about 0.4 V below v2, so the latch does not have to slew its large gates to mid-rail on the tail current.
Xbsn set xn vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ weak pull-down sets the high trip point
Xbsp set xn v2 v2 sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ strong pull-up, L above min for leakage
Xbrn reset xp vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ weak pull-down sets the high trip point
Xbrp reset xp v2 v2 sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ strong pull-up, L above min for leakage

* NOR latch, holds through precharge
Xqn1 qh reset vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ small device, speed is not needed
Xqn2 qh ql vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ small device, speed is not needed
Xqp1 qm reset v2 v2 sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ series pair, twice the width
Xqp2 qh ql qm v2 sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ series pair, twice the width
Xln1 ql set vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ small device, speed is not needed
Xln2 ql qh vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ small device, speed is not needed
Xlp1 lm set v2 v2 sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ series pair, twice the width
Xlp2 ql qh lm v2 sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ series pair, twice the width

* output driver
Xon out ql vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ small device, drives 20 fF in tens of ns
Xop out ql v2 v2 sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ small device, drives 20 fF in tens of ns

.ends comparator
