* run at tt, 1.8 V, 27 C
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.option seed=1 
.temp 27.0
.param vdd=1.8
.include cells.spice
.options abstol=1e-14 gmin=1e-15 klu
a_continuation evt_in evt_out continuation_buffer
.model continuation_buffer d_buffer
vsupply vdd 0 {vdd}
vcl vcl 0 0.5
vcr vcr 0 0.5
vw wsign 0 {vdd}
itl 0 itriml 0
itr 0 itrimr 0
ipk 0 ipeak 1u
ikn 0 iknot 0
voutp ioutp 0 {vdd/2}
voutn ioutn 0 {vdd/2}
iin 0 inx 0
vindex s 0 0
vgrid grid 0 0
bgrid 0 inx I = v(grid) * pwl(v(s), -77,-2u, -60,-0.3u, 60,0.3u, 77,2u)
vsense inx iin 0
xdut vdd 0 iin iknot ipeak vcl vcr itriml itrimr wsign ioutp ioutn vs lbf
vrbias rb 0 {vdd}
xrbias rb 0 rq rqr rp rpr rl bias
vrqr rqr 0 0.6
vrpr rpr 0 1.1
vrl rl 0 1.1
irtrim 0 rtrim 0
vrindex r 0 0
brc rc 0 V = pwl(v(r), 0,0.5, 2,0.5, 7,0, 13,0, 15,0.25, 18,0.25, 20,0.5, 23,0.5)
brs rs 0 V = {vdd} * pwl(v(r), 0,1, 10,1, 10.5,0, 23,0)
vren ren 0 {vdd}
biref 0 rinx I = pwl(v(r), 0,-0.5u, 2,0.5u, 7,0.5u, 10,-0.5u, 13,0.5u, 16,0.5u, 18,-0.5u, 21,-0.5u, 23,0.5u)
vrsense rinx rin 0
vrout rout 0 {vdd/2}
xref rb 0 rin rout rc rs ren rq rp rtrim current_amplifier
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach case 1 3 4
if $case = 1
set name = top
alter vgrid dc = 1
dc vindex -77 77 1
alter vgrid dc = 0
let supply = v(vdd)[0]
set supply = $&supply
end
if $case = 3
alter vw dc = 0
alter vcr dc = 0.25
alter ikn dc = 0.3u
set name = skew
dc iin 0.15u 0.6u 10n
end
if $case = 4
alter vw dc = $supply
alter vcl dc = 0
alter vcr dc = 0
alter ipk dc = 50n
alter ikn dc = 0
set name = bottom
dc iin -2u 2u 50n
end
let iin = i(vsense)
let ioutp = -i(voutp)
let ioutn = -i(voutn)
let ipeak = iin * 0 + @ipk[dc]
let iknot = iin * 0 + @ikn[dc]
wrdata transfer_{$name}.txt iin iknot ipeak ioutp ioutn vcl vcr wsign vs vdd
end
dc vrindex 0 23 1
let iin = i(vrsense)
let iout = -i(vrout)
wrdata reference.txt iin iout rc rs vdd
quit
.endc
.param vdd=1.8
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
