* written by cells/spice/regular.py
.subckt sram_column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sae wen weak d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd vss

xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n vdd vss sram_array

xsense0 bl0 blb0 sae dout0 vdd vss sense_amp
xwrite0 bl0 blb0 d0 wen weak vdd vss write_driver
xsense1 bl1 blb1 sae dout1 vdd vss sense_amp
xwrite1 bl1 blb1 d1 wen weak vdd vss write_driver
xsense2 bl2 blb2 sae dout2 vdd vss sense_amp
xwrite2 bl2 blb2 d2 wen weak vdd vss write_driver
xsense3 bl3 blb3 sae dout3 vdd vss sense_amp
xwrite3 bl3 blb3 d3 wen weak vdd vss write_driver
xsense4 bl4 blb4 sae dout4 vdd vss sense_amp
xwrite4 bl4 blb4 d4 wen weak vdd vss write_driver
xsense5 bl5 blb5 sae dout5 vdd vss sense_amp
xwrite5 bl5 blb5 d5 wen weak vdd vss write_driver
xsense6 bl6 blb6 sae dout6 vdd vss sense_amp
xwrite6 bl6 blb6 d6 wen weak vdd vss write_driver
xsense7 bl7 blb7 sae dout7 vdd vss sense_amp
xwrite7 bl7 blb7 d7 wen weak vdd vss write_driver
xsense8 bl8 blb8 sae dout8 vdd vss sense_amp
xwrite8 bl8 blb8 d8 wen weak vdd vss write_driver
xsense9 bl9 blb9 sae dout9 vdd vss sense_amp
xwrite9 bl9 blb9 d9 wen weak vdd vss write_driver
xsense10 bl10 blb10 sae dout10 vdd vss sense_amp
xwrite10 bl10 blb10 d10 wen weak vdd vss write_driver
xsense11 bl11 blb11 sae dout11 vdd vss sense_amp
xwrite11 bl11 blb11 d11 wen weak vdd vss write_driver
xsense12 bl12 blb12 sae dout12 vdd vss sense_amp
xwrite12 bl12 blb12 d12 wen weak vdd vss write_driver
xsense13 bl13 blb13 sae dout13 vdd vss sense_amp
xwrite13 bl13 blb13 d13 wen weak vdd vss write_driver
xsense14 bl14 blb14 sae dout14 vdd vss sense_amp
xwrite14 bl14 blb14 d14 wen weak vdd vss write_driver
xsense15 bl15 blb15 sae dout15 vdd vss sense_amp
xwrite15 bl15 blb15 d15 wen weak vdd vss write_driver
.ends sram_column
