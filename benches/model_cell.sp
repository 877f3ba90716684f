PALCAP model deck, replica column read current
* Written by scripts/gen_benches.py; edit the script, not this deck.

* supplies
vvdd vdd 0 {vdd}
vvdrv vdrv 0 {vdd}
vss vss 0 0

* wordline 0 on through a driver, the others off
vhigh high 0 {vdd}
xwl0 high wl0 vdrv 0 palcap_buf
xwl1 vss wl1 vdrv 0 palcap_buf
xwl2 vss wl2 vdrv 0 palcap_buf
xwl3 vss wl3 vdrv 0 palcap_buf
xwl4 vss wl4 vdrv 0 palcap_buf
xwl5 vss wl5 vdrv 0 palcap_buf
xwl6 vss wl6 vdrv 0 palcap_buf
xwl7 vss wl7 vdrv 0 palcap_buf
xwl8 vss wl8 vdrv 0 palcap_buf
xwl9 vss wl9 vdrv 0 palcap_buf
xwl10 vss wl10 vdrv 0 palcap_buf
xwl11 vss wl11 vdrv 0 palcap_buf
xwl12 vss wl12 vdrv 0 palcap_buf
xwl13 vss wl13 vdrv 0 palcap_buf
xwl14 vss wl14 vdrv 0 palcap_buf
xwl15 vss wl15 vdrv 0 palcap_buf

* bitline held 150 mV down, the middle of the split that the wordline deck times
vrbl rbl 0 {vdd-0.15}
vrblb rblb 0 {vdd}
.include ../cells/palcap_replica.spice
xreplica rbl rblb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss palcap_replica

.control
save i(vrbl)
tran 10p 2n
let n = length(i(vrbl)) - 1
let cell_current_ua = -i(vrbl)[n] * 1e6
echo cell_current_ua = $&cell_current_ua
.endc
.end
