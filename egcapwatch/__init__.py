# egcapwatch
