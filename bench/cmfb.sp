cmfb: common-mode loop gain at node1, nodeL and node3, every OTA on the node broken at once
.include ../ip/filter.spice
.include rig.spice

* next stage
cloadp outp 0 1p
cloadn outn 0 1p

* code 31, running
vcode4 code4 0 {vdd}
vcode3 code3 0 {vdd}
vcode2 code2 0 {vdd}
vcode1 code1 0 {vdd}
vcode0 code0 0 {vdd}
vpd    pd    0 0

* quiet source at vcm
vsourcep sourcep vcm 0
vsourcen sourcen vcm 0

xdut vdd 0 inp inn outp outn vcm code4 code3 code2 code1 code0 pd
+    n1p n1n nlp nln s1p s1n slp sln s3p s3n ntail ntail
+    filter_body

* ----------------------------------------------------------
* loop probes
* ----------------------------------------------------------
* Each sense net is driven from its node through a 0 V source, with a current
* source into the sense side. Every probe is a short until its AC magnitude is
* set, so no break element is large and the loops stay closed at DC.
vnode1p s1p n1p  dc 0 ac 0
vnode1n s1n n1n  dc 0 ac 0
inode1p 0   s1p  dc 0 ac 0
inode1n 0   s1n  dc 0 ac 0
vnodelp slp nlp  dc 0 ac 0
vnodeln sln nln  dc 0 ac 0
inodelp 0   slp  dc 0 ac 0
inodeln 0   sln  dc 0 ac 0
vnode3p s3p outp dc 0 ac 0
vnode3n s3n outn dc 0 ac 0
inode3p 0   s3p  dc 0 ac 0
inode3n 0   s3n  dc 0 ac 0

.save v(n1p) v(n1n) v(s1p) v(s1n) i(vnode1p) i(vnode1n)
+     v(nlp) v(nln) v(slp) v(sln) i(vnodelp) i(vnodeln)
+     v(outp) v(outn) v(s3p) v(s3n) i(vnode3p) i(vnode3n)

.control
* Two grids per node. Each table holds Tv from the voltage run and Ti from the
* current run, common mode on both sides.

* ---------------------------------------------------------- node1
foreach grid 40 43
  alter @vnode1p[acmag] = 1
  alter @vnode1n[acmag] = 1
  ac dec $grid 1k 10g
  let tv = -(v(n1p) + v(n1n)) / (v(s1p) + v(s1n))
  set voltage = $curplot
  alter @vnode1p[acmag] = 0
  alter @vnode1n[acmag] = 0
  alter @inode1p[acmag] = 1
  alter @inode1n[acmag] = 1
  ac dec $grid 1k 10g
  let ti = (i(vnode1p) + i(vnode1n)) / (2 - i(vnode1p) - i(vnode1n))
  let tv = {$voltage}.tv
  wrdata loop_node1_{$grid}.txt tv ti
  alter @inode1p[acmag] = 0
  alter @inode1n[acmag] = 0
end

* ---------------------------------------------------------- nodeL
foreach grid 40 43
  alter @vnodelp[acmag] = 1
  alter @vnodeln[acmag] = 1
  ac dec $grid 1k 10g
  let tv = -(v(nlp) + v(nln)) / (v(slp) + v(sln))
  set voltage = $curplot
  alter @vnodelp[acmag] = 0
  alter @vnodeln[acmag] = 0
  alter @inodelp[acmag] = 1
  alter @inodeln[acmag] = 1
  ac dec $grid 1k 10g
  let ti = (i(vnodelp) + i(vnodeln)) / (2 - i(vnodelp) - i(vnodeln))
  let tv = {$voltage}.tv
  wrdata loop_nodel_{$grid}.txt tv ti
  alter @inodelp[acmag] = 0
  alter @inodeln[acmag] = 0
end

* ---------------------------------------------------------- node3, the output
foreach grid 40 43
  alter @vnode3p[acmag] = 1
  alter @vnode3n[acmag] = 1
  ac dec $grid 1k 10g
  let tv = -(v(outp) + v(outn)) / (v(s3p) + v(s3n))
  set voltage = $curplot
  alter @vnode3p[acmag] = 0
  alter @vnode3n[acmag] = 0
  alter @inode3p[acmag] = 1
  alter @inode3n[acmag] = 1
  ac dec $grid 1k 10g
  let ti = (i(vnode3p) + i(vnode3n)) / (2 - i(vnode3p) - i(vnode3n))
  let tv = {$voltage}.tv
  wrdata loop_node3_{$grid}.txt tv ti
  alter @inode3p[acmag] = 0
  alter @inode3n[acmag] = 0
end
.endc
.end
