* schedule lines of the dco deck, kept for the plot tests
compose codes values 160116 116 10116 20116 30116 40116 50116 60116 70116 80116 90116 100116 110116 120116 130116 140116 150116 160116 170116 180116 190116 200116 210116 220116 230116 240116 250116 260116 270116 280116 290116 300116 310116 0 731 310000 310731 16 310716
compose lengths values 8n 2n 2n 2n 2n 2n 2n 2n 2n 2n 2n 2n 2n 2n 2n 2n 2n 2n 2n 2n 2n 2n 2n 2n 2n 2n 2n 2n 2n 2n 2n 2n 2n 2n 2n 2n 2n 14n 14n
compose settles values 5n 0.6n 0.6n 0.6n 0.6n 0.6n 0.6n 0.6n 0.6n 0.6n 0.6n 0.6n 0.6n 0.6n 0.6n 0.6n 0.6n 0.6n 0.6n 0.6n 0.6n 0.6n 0.6n 0.6n 0.6n 0.6n 0.6n 0.6n 0.6n 0.6n 0.6n 0.6n 0.6n 0.6n 0.6n 0.6n 0.6n 1n 1n
compose cycles values 10 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 5 5
compose codes values 0 16 116 216 316 416 516 616 716 100 131
compose lengths values 5n 2.5n 2.5n 2.5n 2.5n 2.5n 2.5n 2.5n 2.5n 2.5n 2.5n
compose settles values 3n 0.9n 0.9n 0.9n 0.9n 0.9n 0.9n 0.9n 0.9n 0.9n 0.9n
compose cycles values 5 5 5 5 5 5 5 5 5 5 5
compose weights values 1 2 4 8 16 1 2 4
