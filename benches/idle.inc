* comparator idle, auto-zero and latch held low by kit cells on dvdd
xbaz az 0 dvdd 0 sg13g2_buf_1
xblatch latch 0 dvdd 0 sg13g2_buf_1
