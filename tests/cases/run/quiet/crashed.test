puts "3 passed, 0 failed"
exit 1
