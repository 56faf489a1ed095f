`timescale 1ps/1fs
// Bits in flight on the nine TX coils and the pulse responses at the receivers
package gelic_channel;
  localparam int LANES = 8;
  localparam int CLOCK = 8;
  localparam int COILS = 9;
  // a power of two, so a slot is the count's low bits
  localparam int DEPTH = 64;
  localparam int RESPONSE_MAX = 2048;
  localparam int DATA = 0;
  localparam int CLOCK_FRONT = 1;

  // slot history, written by each lane's serialiser and driver; a pulse sits slot_shift
  // after its slot's own start, by its phase and polarity, and slot_start holds the sum
  bit      slot_bit [COILS][DEPTH];
  real     slot_start [COILS][DEPTH];
  real     slot_shift [COILS][DEPTH];
  int      slot_shape [COILS][DEPTH];
  longint  slot_count [COILS];

  // coupling from each TX coil (second index) to each RX coil, pH
  real     mutual_ph [COILS][COILS];

  // response at the slicer (front 0) or limiter (front 1) to one bit's current pulse
  // of driver shape 0 (long codes) or 1 (short codes), per pH of coupling
  real     response [2][2][2][RESPONSE_MAX];
  int      response_len [2];
  // age of a one's positive peak per front and shape, where a bit is sampled once trained
  int      main_peak [2][2];

  // slicer inputs over the bench's window: smallest data-signed level, and the smallest
  // data-signed level less the threshold with the sampling instant moved by each scan step
  localparam int SCAN = 51;
  localparam real SCAN_STEP_PS = 2.0;
  real     margin_mv [LANES][2];
  real     margin_early_mv [LANES][2];
  real     margin_late_mv [LANES][2];
  longint  margin_samples [LANES][2];
  real     scan_mv [LANES][2][SCAN];
  longint  scan_samples [LANES][2];

  // each sampling instant less its data-signed lobe's rising zero crossing, summed over the window
  real     timing_sum_ps [LANES][2];
  longint  timing_samples [LANES][2];
  longint  timing_lost [LANES][2];

  // Lanes 0 to 3, the clock lane and lanes 4 to 7 sit in a row at the 40 um pitch.
  function automatic int position(int coil);
    if (coil == CLOCK) return 4;
    return (coil < 4) ? coil : coil + 1;
  endfunction

  function automatic int coil_at(int place);
    if (place == 4) return CLOCK;
    return (place < 4) ? place : place - 1;
  endfunction

  function automatic void record(int coil, bit value, real start_ps, real shift_ps, int shape);
    int slot;
    slot = int'(slot_count[coil]) & (DEPTH - 1);
    slot_bit[coil][slot] = value;
    slot_start[coil][slot] = start_ps + shift_ps;
    slot_shift[coil][slot] = shift_ps;
    slot_shape[coil][slot] = shape;
    slot_count[coil]++;
  endfunction

  function automatic real response_at(int front, int shape, bit value, real t_ps);
    int index;
    real fraction;
    if (t_ps < 0.0) return 0.0;
    index = $rtoi(t_ps);
    if (index >= response_len[front] - 1) return 0.0;
    fraction = t_ps - index;
    return response[front][shape][value][index] * (1.0 - fraction)
         + response[front][shape][value][index + 1] * fraction;
  endfunction

  // Newest slot of a coil that starts at or before t, or -1. The serialiser places bits a few
  // slots ahead, so the search starts from an estimate at the nominal UI.
  function automatic longint newest_before(int coil, real t_ps);
    longint newest, n;
    newest = slot_count[coil] - 1;
    n = newest;
    if (slot_start[coil][int'(n) & (DEPTH - 1)] > t_ps)
      n = newest - longint'($rtoi((slot_start[coil][int'(n) & (DEPTH - 1)] - t_ps) / 100.0));
    if (n < newest - longint'(DEPTH) + 1) n = newest - longint'(DEPTH) + 1;
    if (n < 0) n = 0;
    while (n < newest && slot_start[coil][int'(n + 1) & (DEPTH - 1)] <= t_ps) n++;
    while (n >= 0 && slot_start[coil][int'(n) & (DEPTH - 1)] > t_ps) n--;
    return n;
  endfunction

  // Linear front-end output of receiver coil rx at time t: every recent bit of its own TX coil
  // and of the two neighbouring TX coils. cursor is the own bit whose peak lies within half a
  // UI of t, the bit that a slicer sampling at t must give. The largest part is no guide, since
  // the next bit's leading lobe can outweigh it.
  function automatic real linear_input(int rx, int front, real t_ps, output bit cursor);
    real total;
    int here;
    total = 0.0;
    cursor = 1'b0;
    here = position(rx);
    for (int place = here - 1; place <= here + 1; place++) begin
      int source;
      real coupling;
      if (place < 0 || place >= COILS) continue;
      source = coil_at(place);
      coupling = mutual_ph[rx][source];
      if (coupling == 0.0 || slot_count[source] == 0) continue;
      for (longint n = newest_before(source, t_ps); n >= 0 && n >= slot_count[source] - longint'(DEPTH); n--) begin
        int slot;
        real age, part;
        slot = int'(n) & (DEPTH - 1);
        age = t_ps - slot_start[source][slot];
        if (age >= response_len[front]) break;
        if (slot_shape[source][slot] < 0) continue;
        part = coupling * response_at(front, slot_shape[source][slot], slot_bit[source][slot], age);
        total += part;
        if (source == rx && age - main_peak[front][slot_shape[source][slot]] >= -50.0
            && age - main_peak[front][slot_shape[source][slot]] < 50.0)
          cursor = slot_bit[source][slot];
      end
    end
    return total;
  endfunction

  function automatic void clear_window();
    for (int lane = 0; lane < LANES; lane++)
      for (int odd = 0; odd < 2; odd++) begin
        margin_mv[lane][odd] = 1.0e9;
        margin_early_mv[lane][odd] = 1.0e9;
        margin_late_mv[lane][odd] = 1.0e9;
        margin_samples[lane][odd] = 0;
        timing_sum_ps[lane][odd] = 0.0;
        timing_samples[lane][odd] = 0;
        timing_lost[lane][odd] = 0;
        for (int i = 0; i < SCAN; i++) scan_mv[lane][odd][i] = 1.0e9;
        scan_samples[lane][odd] = 0;
      end
  endfunction

  function automatic void note_margin(int lane, int odd, real level, real early, real late);
    if (level < margin_mv[lane][odd]) margin_mv[lane][odd] = level;
    if (early < margin_early_mv[lane][odd]) margin_early_mv[lane][odd] = early;
    if (late < margin_late_mv[lane][odd]) margin_late_mv[lane][odd] = late;
    margin_samples[lane][odd]++;
  endfunction

  function automatic void note_timing(int lane, int odd, bit found, real offset_ps);
    if (found) begin
      timing_sum_ps[lane][odd] += offset_ps;
      timing_samples[lane][odd]++;
    end else timing_lost[lane][odd]++;
  endfunction

  function automatic void note_scan(int lane, int odd, int step, real level);
    if (level < scan_mv[lane][odd][step]) scan_mv[lane][odd][step] = level;
    if (step == 0) scan_samples[lane][odd]++;
  endfunction

  // seeded Gaussian source, one state a user
  function automatic real gaussian(ref longint unsigned state);
    real u1, u2;
    u1 = uniform(state);
    u2 = uniform(state);
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  function automatic real uniform(ref longint unsigned state);
    state ^= state << 13;
    state ^= state >> 7;
    state ^= state << 17;
    return (real'(state >> 11) + 1.0) / 9007199254740993.0;
  endfunction
endpackage
