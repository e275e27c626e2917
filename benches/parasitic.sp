* parasitic: the burst bench with the core's tub junctions and parasitic bipolars added
.param vdd=1.8 hvdd=5.0 hvss=-5.0
.param start=20 pw=5 rzw=5 ncyc=4 iref_on=1 bursts=2

* stimulus as in the burst bench
vrst_n rst_n_drv 0 pwl(0 0 20n 0 20.3n {vdd})
vsleep_req sleep_req_drv 0 pwl(0 {vdd} 60n {vdd} 60.3n 0 3060n 0 3060.3n {vdd})
vfire fire_drv 0 pwl(0 0 600n 0 600.3n {vdd} 620n {vdd} 620.3n 0
+ 1900n 0 1900.3n {vdd} 1920n {vdd} 1920.3n 0)

.include harness.inc
.param start_b=0 t_start_b=1500n

* floating gates start off
.ic v(xdut.xcore.gp)=0 v(xdut.xcore.sp)=0 v(xdut.xcore.gn)={hvss} v(xdut.xcore.sn)=0

.include rings.inc
.include tubs.inc
.include probes.inc

.control
set num_threads=1
tran 0.05n 3100n 0 0.5n
write parasitic.raw
.endc
.end
