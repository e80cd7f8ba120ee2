puts "some output"
