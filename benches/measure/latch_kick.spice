* LATCH KICK
* The deck sets kick_reads and passes vddh with .csparam. Hold window k runs
* from the k-th fall of RDEN through VDDH/2, a few ns ahead of SAED's fall,
* to the next rise of RDEN, or to the end of the run after the last read.
* The excursion of DL and DLB in each window is taken from their level at
* its start, where the enables still drive them to their rails. Every
* measure is preset to -1 before it runs, because a failed measure keeps its
* old value. A missing window or level prints no figure.
.control
let kick_dl = v(dl)
let kick_dlb = v(dlb)
let kick_half = 0.5 * vddh
let kick_worst = 0
let kick_missing = 0
let kick_read = 1
while kick_read <= kick_reads
  let kick_start = -1
  meas tran kick_start when v(rden)=$&kick_half fall=$&kick_read
  let kick_end = time[length(time) - 1]
  if kick_read < kick_reads
    let kick_next = kick_read + 1
    let kick_end = -1
    meas tran kick_end when v(rden)=$&kick_half rise=$&kick_next
  end
  if kick_start < 0
    let kick_missing = 1
  end
  if kick_end <= kick_start
    let kick_missing = 1
  end

  if kick_missing = 0
    foreach kick_node kick_dl kick_dlb
      let kick_held = -1
      meas tran kick_held find $kick_node at=$&kick_start
      if kick_held = -1
        let kick_missing = 1
      end
      let kick_distance = abs($kick_node - kick_held)
      let kick_excursion = -1
      meas tran kick_excursion max kick_distance from=$&kick_start to=$&kick_end
      if kick_excursion = -1
        let kick_missing = 1
      end
      if kick_excursion > kick_worst
        let kick_worst = kick_excursion
      end
    end
  end
  let kick_read = kick_read + 1
end

if kick_missing = 0
  let latch_kick_mv = 1000 * kick_worst
  print latch_kick_mv
else
  echo latch kick: a hold window or a held level was not found, so latch_kick_mv is not printed
end
.endc
