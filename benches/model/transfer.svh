// element transfer from the model's own parameters
// the including module names its olapex_model instance element and sets integration_ns to
// the window between the logic's REF and WR edges, which the model's exposure extends

real integration_ns;

function automatic real cds_output(input real drop);
    return element.cds.transfer(drop);
endfunction

function automatic real cds_drop(input real y);
    int k = 0;
    while (k < element.points - 2 && y > element.y_v[k + 1])
        k++;
    return element.drop_v[k] + (element.drop_v[k + 1] - element.drop_v[k]) * (y - element.y_v[k])
           / (element.y_v[k + 1] - element.y_v[k]);
endfunction

function automatic real ramp_v(input real code);
    return element.buffer.level_of(code);
endfunction

// decision level in codes: the comparator decides on the first code below it
function automatic real position(input real light_na, input real shift_v);
    real drop;
    drop = 1e-3 * light_na * (integration_ns + element.lead_ns) / element.c_pd_ff;
    return (cds_output(drop) + element.comp_offset_v + shift_v - ramp_v(0.0)) / element.lsb_v;
endfunction

function automatic real light_for(input real place, input real shift_v);
    real y;
    y = ramp_v(place) - element.comp_offset_v - shift_v;
    return cds_drop(y) * element.c_pd_ff / (1e-3 * (integration_ns + element.lead_ns));
endfunction

// the inverse needs a table that rises up to a few codes above the ramp's top
task automatic check_transfer();
    if (element.points < 2 || element.c_pd_ff <= 0.0 || element.lsb_v <= 0.0)
        $fatal(1, "transfer: model parameters not read");
    for (int k = 1; k < element.points; k++)
        if (element.y_v[k] <= element.y_v[k - 1] && element.y_v[k - 1] < ramp_v(264.0))
            $fatal(1, "transfer: the CDS table does not rise at point %0d", k);
endtask
