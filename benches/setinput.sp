andpowerloop set inputs at the operating point, from an ideal source and from 100 ohm
.include ../spice/andpowerloop.spice
.include sources.spice
.param vdd=1.8 vbat=3.6

vddsrc vdd 0 {vdd}
vbatsrc vbat 0 {vbat}
iref vdd iref 10u

* RF off, forward path parked
xrf rfinp rfinn rf_drive ratio=2.828 trf=1
rload rfout 0 50
vtxen txen 0 0
xlogic txen a_trim5 a_trim4 a_trim3 a_trim2 a_trim1 a_trim0 a_half a_rst a_park a_strobe a_fwd_en
+ held_logic vdd={vdd}

* half the set voltage each side of the IP's own VCM, through a source resistance and a current probe
vhalf half 0 0
ebuffer cm 0 vcm 0 1
ep p cm half 0 1
en cm n half 0 1
rsourcep p sp 1m
rsourcen n sn 1m
vprobep sp vsetp 0
vproben sn vsetn 0

xdut vbat vdd 0 rfinp rfinn rfout vsetp vsetn vcm iref a_trim5 a_trim4 a_trim3 a_trim2 a_trim1 a_trim0
+ a_half a_rst a_park a_strobe a_fwd_en cmp andpowerloop_core

.options num_threads=1
.control
setplot new
set tableplot = $curplot
let half = vector(4)
setscale half
let half[1] = 0.05
let half[2] = 0.158114
let half[3] = 0.5
let current_p = vector(4)
let current_n = vector(4)
let pins = vector(4)

* ideal source: the current into each pin; then 100 ohm: the set voltage left at the pins
foreach source 0.001 100
  alter rsourcep resistance = $source
  alter rsourcen resistance = $source
  let row = 0
  while row < 4
    let value = half[row]
    alter vhalf dc = $&value
    op
    let value = i(vprobep)
    set value_p = "$&value"
    let value = i(vproben)
    set value_n = "$&value"
    let value = v(vsetp) - v(vsetn)
    set value_pins = "$&value"
    set opplot = $curplot
    setplot $tableplot
    destroy $opplot
    if $source = 100
      let pins[row] = $value_pins
    else
      let current_p[row] = $value_p
      let current_n[row] = $value_n
    end
    let row = row + 1
  end
end
set wr_singlescale
set wr_vecnames
wrdata setinput.dat current_p current_n pins
.endc
.end
