* zd_driver.plain.inc -- written by zarin bench driver from design/zd_driver.params
* Not to be edited by hand. Change the sources and run zarin bench driver again.
xplain_mn plain_out plain_in 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=27.54 nf=6
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xplain_mp plain_out plain_in vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=31.395 nf=7
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
