# the base library of one temperature with its early library for minimum and its late library for maximum delays
read_liberty $::env(BASE_LIBERTY)
read_liberty -min $::env(EARLY_LIBERTY)
read_liberty -max $::env(LATE_LIBERTY)
puts "jetty-read [llength [get_libs *]] libraries"
