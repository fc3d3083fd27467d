* ---------------------------------------------------------------------------
* channel.spice  selected mux channel, seven off channels, bus
* ---------------------------------------------------------------------------
* The off gates face a second node at mid-supply, as the other sense nodes do.
.subckt bench_channel src bus vdd vss
rsrc   src   node  1k
xtg    node  bus   vdd vss vdd vss goats_tg
vother other vss   {0.5*vdd}
rother other sense 1k
xoff1  sense bus   vss vdd vdd vss goats_tg
xoff2  sense bus   vss vdd vdd vss goats_tg
xoff3  sense bus   vss vdd vdd vss goats_tg
xoff4  sense bus   vss vdd vdd vss goats_tg
xoff5  sense bus   vss vdd vdd vss goats_tg
xoff6  sense bus   vss vdd vdd vss goats_tg
xoff7  sense bus   vss vdd vdd vss goats_tg
cbus   bus   vss   0.2p
.ends
