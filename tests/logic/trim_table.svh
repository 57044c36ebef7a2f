// Frequency table of the oscillator, and the oscillator's period at the selected code

    real frequency [0:63];
    int  bad_select = 0;
    real period = 125.0;

    // Follow the select bytes, counting any that are not one-hot
    always @(sel_hi or sel_lo) begin
        int selected;
        selected = ladder_code(sel_hi, sel_lo);
        if (selected < 0) bad_select++;
        else period = 1.0e9 / frequency[selected];
    end

    // Read the table of +table=FILE, one line "code f_hz" a code, falling with the code
    task automatic read_table();
        string path;
        int    file;
        int    row;
        int    code_read;
        real   hz;
        if (!$value$plusargs("table=%s", path)) $fatal(1, "%m: no +table=FILE given");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "%m: cannot open %s", path);
        for (row = 0; row < 64; row++) begin
            if ($fscanf(file, "%d %f\n", code_read, hz) != 2 || code_read != row || hz <= 0.0)
                $fatal(1, "%m: %s row %0d is not 'code f_hz' for code %0d", path, row, row);
            frequency[row] = hz;
        end
        $fclose(file);
        for (row = 1; row < 64; row++)
            if (frequency[row] >= frequency[row - 1])
                $fatal(1, "%m: %s does not fall from code %0d to %0d", path, row - 1, row);
    endtask
