package niata_fold_text;

    // Words are split by $sscanf, as a loop over the characters costs
    // milliseconds a line in Icarus. A line holds at most 8 words here.
    function automatic int word_count(input string line);
        string first, second, third, fourth, fifth, sixth, seventh, eighth;
        int    matched;
        matched = $sscanf(line, "%s %s %s %s %s %s %s %s", first, second, third, fourth, fifth, sixth,
                          seventh, eighth);
        return matched < 0 ? 0 : matched;
    endfunction

    // word number index of the line, counted from 0
    function automatic string word(input string line, input int index);
        string found[8];
        string first, second, third, fourth, fifth, sixth, seventh, eighth;
        int    matched;
        matched = $sscanf(line, "%s %s %s %s %s %s %s %s", first, second, third, fourth, fifth, sixth,
                          seventh, eighth);
        found[0] = first;
        found[1] = second;
        found[2] = third;
        found[3] = fourth;
        found[4] = fifth;
        found[5] = sixth;
        found[6] = seventh;
        found[7] = eighth;
        if (index < 0 || index >= matched)
            return "";
        return found[index];
    endfunction

    function automatic bit is_digit(input byte character);
        return character >= "0" && character <= "9";
    endfunction

    // sign, digits with one optional point, optional exponent
    function automatic bit is_number(input string text);
        int position = 0;
        int digits = 0;
        if (position < text.len() && (text[position] == "-" || text[position] == "+"))
            position++;
        while (position < text.len() && is_digit(text[position])) begin
            position++;
            digits++;
        end
        if (position < text.len() && text[position] == ".") begin
            position++;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                digits++;
            end
        end
        if (digits == 0)
            return 1'b0;
        if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
            position++;
            if (position < text.len() && (text[position] == "-" || text[position] == "+"))
                position++;
            digits = 0;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                digits++;
            end
            if (digits == 0)
                return 1'b0;
        end
        return position == text.len();
    endfunction

    function automatic bit is_index(input string text);
        if (text.len() == 0 || text.len() > 9)
            return 1'b0;
        for (int position = 0; position < text.len(); position++)
            if (!is_digit(text[position]))
                return 1'b0;
        return 1'b1;
    endfunction

    function automatic real to_real(input string text);
        real value;
        int matched;
        matched = $sscanf(text, "%f", value);
        return value;
    endfunction

    function automatic int to_index(input string text);
        int value;
        int matched;
        matched = $sscanf(text, "%d", value);
        return value;
    endfunction

    function automatic bit is_blank_line(input string line);
        return word_count(line) == 0;
    endfunction

endpackage
