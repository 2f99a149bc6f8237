* Filter bank hierarchy
.include fbank.spice
.include ota_core.spice
.include chan.spice
.include ../build/xschem/ota.spice
.include ../build/xschem/cmfb.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/driver.spice
.include ../build/xschem/tgate.spice
.include ../build/xschem/tgate_lvt.spice
