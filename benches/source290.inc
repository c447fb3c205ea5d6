.control
op
let dtsource = 16.85 - @r.xsrc.rs[temp]
alter @r.xsrc.rs[dtemp] = dtsource
.endc
