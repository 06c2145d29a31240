// Parameters of the real-number model, read from the plain-text file that
// the model bench writes for its corner. Set 0 is the running corner; set 1
// holds a second ring table, which the ramp mode moves towards.

`timescale 1ns/1fs

package model_params;

    localparam int MAX_POINTS = 64;

    string corner;
    real   vdd;
    int    ring_points [2][16];
    bit    ring_whole  [2][16];
    real   ring_v      [2][16][MAX_POINTS];
    real   ring_f      [2][16][MAX_POINTS];
    real   pump_up     [64];
    real   pump_down   [64];
    real   filter_r;
    real   filter_c1;
    real   filter_c2;
    real   filter_r3;
    real   filter_c3;
    real   divider_delay;
    real   pfd_reset;
    real   force_lo;
    real   force_mid;
    real   force_hi;
    real   force_tau;
    int    version = 0;

    // pesample's delay after its clock edges (0.6 to 1.3 ns over corners), set by the benches
    // and not read from the parameter file
    real   sample_delay = 1.0e-9;

    function automatic int words(string line);
        int  count = 0;
        bit  in_word = 0;
        byte c;
        for (int k = 0; k < line.len(); k++) begin
            c = line.getc(k);
            if (c == " " || c == "\t" || c == "\n" || c == "\r") in_word = 0;
            else if (!in_word) begin
                in_word = 1;
                count++;
            end
        end
        return count;
    endfunction

    // a plain decimal or exponent number, nothing after it
    function automatic bit is_number(string word);
        int  k = 0;
        int  digits = 0;
        byte c;
        if (k < word.len() && (word.getc(k) == "+" || word.getc(k) == "-")) k++;
        while (k < word.len() && word.getc(k) >= "0" && word.getc(k) <= "9") begin k++; digits++; end
        if (k < word.len() && word.getc(k) == ".") begin
            k++;
            while (k < word.len() && word.getc(k) >= "0" && word.getc(k) <= "9") begin k++; digits++; end
        end
        if (digits == 0) return 0;
        if (k < word.len() && (word.getc(k) == "e" || word.getc(k) == "E")) begin
            k++;
            digits = 0;
            if (k < word.len() && (word.getc(k) == "+" || word.getc(k) == "-")) k++;
            while (k < word.len() && word.getc(k) >= "0" && word.getc(k) <= "9") begin k++; digits++; end
            if (digits == 0) return 0;
        end
        return k == word.len();
    endfunction

    // every word from the first numeric one on must be a number
    function automatic bit numbers_ok(string line, int first);
        string word [4];
        int    count;
        count = $sscanf(line, "%s %s %s %s", word[0], word[1], word[2], word[3]);
        for (int k = first; k < 4; k++)
            if (word[k].len() > 0 && !is_number(word[k])) return 0;
        return 1;
    endfunction

    function automatic int first_number(string kind);
        case (kind)
            "filter", "force": return 2;
            "corner":          return 4;
            default:           return 1;
        endcase
    endfunction

    function automatic int expected_words(string kind);
        case (kind)
            "ring", "pump":             return 4;
            "filter", "force":          return 3;
            "corner", "vdd", "divider_delay", "pfd_reset", "force_tau": return 2;
            default:                    return 0;
        endcase
    endfunction

    // Returns an empty string when the file is whole, else what is wrong.
    function automatic string load(string file, int set);
        int    fd;
        int    fields;
        int    line_number;
        string line;
        string kind;
        string name;
        int    index;
        real   a;
        real   b;
        int    points [16];
        real   v      [16][MAX_POINTS];
        real   f      [16][MAX_POINTS];
        bit    seen_pump [64];
        bit    seen_corner, seen_vdd, seen_delay, seen_reset, seen_tau;
        bit    seen_filter [5];
        bit    seen_force [3];
        string local_corner;
        real   local_vdd, local_delay, local_reset, local_tau;
        real   local_filter [5];
        real   local_force [3];
        real   local_up [64];
        real   local_down [64];
        bit    whole [16];

        fd = $fopen(file, "r");
        if (fd == 0) return $sformatf("cannot open %s", file);

        foreach (points[k]) points[k] = 0;
        foreach (seen_pump[k]) seen_pump[k] = 0;
        foreach (seen_filter[k]) seen_filter[k] = 0;
        foreach (seen_force[k]) seen_force[k] = 0;
        {seen_corner, seen_vdd, seen_delay, seen_reset, seen_tau} = '0;
        line_number = 0;

        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0) break;
            line_number++;
            kind = "";
            fields = $sscanf(line, "%s", kind);
            if (fields < 1 || kind.len() == 0 || kind.getc(0) == "#") continue;

            // $sscanf stops at the last conversion, so count the words for trailing junk
            if (expected_words(kind) > 0 && words(line) != expected_words(kind))
                return $sformatf("%s:%0d: %0d fields where %s takes %0d",
                                 file, line_number, words(line), kind, expected_words(kind));
            if ((kind == "corner" && seen_corner) || (kind == "vdd" && seen_vdd)
                || (kind == "divider_delay" && seen_delay) || (kind == "pfd_reset" && seen_reset)
                || (kind == "force_tau" && seen_tau))
                return $sformatf("%s:%0d: %s given twice", file, line_number, kind);
            if (expected_words(kind) > 0 && !numbers_ok(line, first_number(kind)))
                return $sformatf("%s:%0d: %s line holds something that is not a number",
                                 file, line_number, kind);

            case (kind)
                "corner": begin
                    if ($sscanf(line, "%s %s", kind, local_corner) != 2)
                        return $sformatf("%s:%0d: garbled corner line", file, line_number);
                    seen_corner = 1;
                end
                "vdd": begin
                    if ($sscanf(line, "%s %f", kind, local_vdd) != 2 || local_vdd <= 0)
                        return $sformatf("%s:%0d: garbled vdd line", file, line_number);
                    seen_vdd = 1;
                end
                "ring": begin
                    if ($sscanf(line, "%s %d %f %f", kind, index, a, b) != 4
                        || index < 0 || index > 15 || b <= 0)
                        return $sformatf("%s:%0d: garbled ring line", file, line_number);
                    if (points[index] >= MAX_POINTS)
                        return $sformatf("%s:%0d: more than %0d ring points in band %0d",
                                         file, line_number, MAX_POINTS, index);
                    if (points[index] > 0 && a <= v[index][points[index] - 1])
                        return $sformatf("%s:%0d: vctrl of band %0d not ascending",
                                         file, line_number, index);
                    v[index][points[index]] = a;
                    f[index][points[index]] = b;
                    points[index]++;
                end
                "pump": begin
                    if ($sscanf(line, "%s %d %f %f", kind, index, a, b) != 4
                        || index < 0 || index > 63 || a <= 0 || b <= 0)
                        return $sformatf("%s:%0d: garbled pump line", file, line_number);
                    if (seen_pump[index])
                        return $sformatf("%s:%0d: pump %0d given twice", file, line_number, index);
                    local_up[index]   = a;
                    local_down[index] = b;
                    seen_pump[index]  = 1;
                end
                "filter": begin
                    if ($sscanf(line, "%s %s %f", kind, name, a) != 3 || a <= 0)
                        return $sformatf("%s:%0d: garbled filter line", file, line_number);
                    case (name)
                        "r":  index = 0;
                        "c1": index = 1;
                        "c2": index = 2;
                        "r3": index = 3;
                        "c3": index = 4;
                        default: return $sformatf("%s:%0d: unknown filter element %s",
                                                  file, line_number, name);
                    endcase
                    if (seen_filter[index])
                        return $sformatf("%s:%0d: filter %s given twice", file, line_number, name);
                    local_filter[index] = a;
                    seen_filter[index]  = 1;
                end
                "divider_delay": begin
                    if ($sscanf(line, "%s %f", kind, local_delay) != 2 || local_delay < 0)
                        return $sformatf("%s:%0d: garbled divider_delay line", file, line_number);
                    seen_delay = 1;
                end
                "pfd_reset": begin
                    if ($sscanf(line, "%s %f", kind, local_reset) != 2 || local_reset <= 0)
                        return $sformatf("%s:%0d: garbled pfd_reset line", file, line_number);
                    seen_reset = 1;
                end
                "force": begin
                    if ($sscanf(line, "%s %s %f", kind, name, a) != 3 || a <= 0)
                        return $sformatf("%s:%0d: garbled force line", file, line_number);
                    case (name)
                        "lo":  index = 0;
                        "mid": index = 1;
                        "hi":  index = 2;
                        default: return $sformatf("%s:%0d: unknown force level %s",
                                                  file, line_number, name);
                    endcase
                    if (seen_force[index])
                        return $sformatf("%s:%0d: force %s given twice", file, line_number, name);
                    local_force[index] = a;
                    seen_force[index]  = 1;
                end
                "force_tau": begin
                    if ($sscanf(line, "%s %f", kind, local_tau) != 2 || local_tau <= 0)
                        return $sformatf("%s:%0d: garbled force_tau line", file, line_number);
                    seen_tau = 1;
                end
                default:
                    return $sformatf("%s:%0d: unknown entry %s", file, line_number, kind);
            endcase
        end
        $fclose(fd);

        // every kind present
        if (!seen_corner) return $sformatf("%s: no corner", file);
        if (!seen_vdd)    return $sformatf("%s: no vdd", file);
        if (!seen_delay)  return $sformatf("%s: no divider_delay", file);
        if (!seen_reset)  return $sformatf("%s: no pfd_reset", file);
        if (!seen_tau)    return $sformatf("%s: no force_tau", file);
        foreach (seen_filter[k])
            if (!seen_filter[k]) return $sformatf("%s: filter element %0d missing", file, k);
        foreach (seen_force[k])
            if (!seen_force[k]) return $sformatf("%s: force level %0d missing", file, k);
        foreach (seen_pump[k])
            if (!seen_pump[k]) return $sformatf("%s: no pump entry for code %0d", file, k);
        // A band that stops short of 1.25 V is taken, as the temperature extremes give for bands
        // that no trim selects there, and table_frequency stops the run if the ring goes past it.
        for (int k = 0; k < 16; k++) begin
            if (points[k] < 2)
                return $sformatf("%s: band %0d has %0d ring points, at least 2 needed", file, k, points[k]);
            if (v[k][0] > 0.45)
                return $sformatf("%s: band %0d starts above 0.45 V", file, k);
            whole[k] = points[k] >= 3 && v[k][points[k] - 1] >= 1.25;
        end

        // take it
        for (int k = 0; k < 16; k++) begin
            ring_points[set][k] = points[k];
            ring_whole[set][k]  = whole[k];
            for (int p = 0; p < points[k]; p++) begin
                ring_v[set][k][p] = v[k][p];
                ring_f[set][k][p] = f[k][p];
            end
        end
        if (set == 0) begin
            corner        = local_corner;
            vdd           = local_vdd;
            divider_delay = local_delay;
            pfd_reset     = local_reset;
            force_tau     = local_tau;
            filter_r      = local_filter[0];
            filter_c1     = local_filter[1];
            filter_c2     = local_filter[2];
            filter_r3     = local_filter[3];
            filter_c3     = local_filter[4];
            force_lo      = local_force[0];
            force_mid     = local_force[1];
            force_hi      = local_force[2];
            foreach (local_up[k]) begin
                pump_up[k]   = local_up[k];
                pump_down[k] = local_down[k];
            end
            for (int k = 0; k < 16; k++) begin
                ring_points[1][k] = points[k];
                ring_whole[1][k]  = whole[k];
                for (int p = 0; p < points[k]; p++) begin
                    ring_v[1][k][p] = v[k][p];
                    ring_f[1][k][p] = f[k][p];
                end
            end
        end
        version++;
        return "";
    endfunction

    // ring frequency of one table, linear in vctrl between points
    function automatic real table_frequency(int set, int band, real vctrl);
        int  last;
        int  p;
        real slope;
        last = ring_points[set][band] - 1;
        if (!ring_whole[set][band] && vctrl > ring_v[set][band][last])
            $fatal(1, "ring table %0d: band %0d was measured up to %0.3f V only, and the ring ran on it at %0.3f V",
                   set, band, ring_v[set][band][last], vctrl);
        p = 0;
        while (p < last - 1 && vctrl > ring_v[set][band][p + 1]) p++;
        slope = (ring_f[set][band][p + 1] - ring_f[set][band][p])
              / (ring_v[set][band][p + 1] - ring_v[set][band][p]);
        return ring_f[set][band][p] + slope * (vctrl - ring_v[set][band][p]);
    endfunction

endpackage
