# a test file that prints no result
puts "nothing tested here"
