* wetick full-swing cycle count of ring clocks
* ============================================================================
* cycles.ctl  full-swing cycles and frequency after a tran run
* ============================================================================
* Included after the deck's own .control block, which runs tran and sets
* cycle_nodes (a list of node names), cycle_start and cycle_stop (s). A
* cycle is a low below 10 % of the final supply followed by a high above
* 90 %. Prints cycles_NODE and freq_mhz_NODE for each node.

.control
let supply = v(vdd)
let vmax = supply[length(supply) - 1]
let lo = 0.1 * vmax
let hi = 0.9 * vmax
let t = time
let n = length(t)

foreach node $cycle_nodes
  let wave = -1
  let wave = v($node)
  if length(wave) < 2
    echo "cycles.ctl: no waveform of node $node"
    continue
  end
  let state = 0
  let count = 0
  let first = 0
  let last = 0
  let k = 0
  while k < n
    if t[k] >= cycle_start
      if t[k] <= cycle_stop
        if state = 0
          if wave[k] < lo
            let state = 1
          end
        else
          if wave[k] > hi
            let state = 0
            let count = count + 1
            if count = 1
              let first = t[k]
            end
            let last = t[k]
          end
        end
      end
    end
    let k = k + 1
  end
  let freq = 0
  if count > 1
    let freq = (count - 1) / (last - first) / 1e6
  end
  echo "cycles_$node = $&count"
  echo "freq_mhz_$node = $&freq"
end
.endc
