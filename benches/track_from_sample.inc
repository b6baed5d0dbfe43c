* Honsar gain units' track lines without the logic

* Track lines as the logic drives them
* Each line is high with sample where its bit of gain_code is set, on the same edges. The deck sets gain_code.
.param track_bit0={floor(gain_code/1)-2*floor(gain_code/2)}
.param track_bit1={floor(gain_code/2)-2*floor(gain_code/4)}
.param track_bit2={floor(gain_code/4)-2*floor(gain_code/8)}
.param track_bit3={floor(gain_code/8)-2*floor(gain_code/16)}
btrack0 track0 0 v=track_bit0*v(sample)
btrack1 track1 0 v=track_bit1*v(sample)
btrack2 track2 0 v=track_bit2*v(sample)
btrack3 track3 0 v=track_bit3*v(sample)
