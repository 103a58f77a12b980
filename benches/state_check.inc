* Working-state check on the operating point that the deck has just solved.
* The deck sets r1_drop_v and vref_v first, because node names differ between decks.
.control
print r1_drop_v vref_v
if r1_drop_v < 0.03
  echo "Error: core off its working point, drop across R1 below 30 mV"
end
if vref_v < 0.4
  echo "Error: core off its working point, VREF below 0.4 V"
end
if vref_v > 0.6
  echo "Error: core off its working point, VREF above 0.6 V"
end
.endc
