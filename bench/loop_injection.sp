* 0 V probe in the loop, with a test voltage in series and a test current into fb, one at a time
.param by_current=0
vprobe fbin fb dc 0 ac {by_current ? 0 : 1}
iprobe 0 fb dc 0 ac {by_current ? 1 : 0}
