gds read lemixtrim.gds
load lemixtrim
lef write lemixtrim -hide
quit -noprompt
